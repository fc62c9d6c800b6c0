{%- if standalone %}
* own run: models, cells and corner that signoff would supply
{{ standalone.models or models(standalone.lib, standalone.process) }}
{%- if standalone.seed %}
.option seed={{ standalone.seed }}
{%- endif %}
.include {{ standalone.netlist }}
.param vdd={{ standalone.vdd }} vddl={{ standalone.vddl }}
.temp {{ standalone.temp }}
{%- endif %}

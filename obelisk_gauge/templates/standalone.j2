{%- if standalone %}
* own run: models, cells and corner that signoff would supply
{{ models(standalone.lib, standalone.process) }}
.include {{ standalone.netlist }}
.param vdd={{ standalone.vdd }} vddl={{ standalone.vddl }}
.temp {{ standalone.temp }}
{%- endif %}

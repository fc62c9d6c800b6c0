* AC reference of real-DUT test cells
{%- import "_reference.j2" as reference %}
{{ header }}
vddh vddh 0 {vdd}
vddl vddl 0 {vddl}
{% for cell in cells %}
* {{ cell }} with both phases low
{{- reference.copy(cell) }}
{% endfor %}
{{- reference.control(cells, hz) }}
.end

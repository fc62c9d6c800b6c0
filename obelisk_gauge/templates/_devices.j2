{#- Device and driver macros shared by the cell and the sizing decks -#}
{%- macro mos(name, d, g, s, b, dev) %}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ dev.model }} w={{ dev.w_um }} l={{ dev.l_um }} ad={{ dev.ad }} as={{ dev.ad }} pd={{ dev.pd }} ps={{ dev.pd }}
{%- endmacro %}

{%- macro shifter(tag, phase, d, vddh="VDDH", vddl="VDDL", vss="VSS") %}
* {{ phase }} level shifter
{{- mos('M' ~ tag ~ 'IP', tag ~ '_INB', phase, vddl, vddl, d.shifter_in_p) }}
{{- mos('M' ~ tag ~ 'IN', tag ~ '_INB', phase, vss, vss, d.shifter_in_n) }}
{{- mos('M' ~ tag ~ 'LN1', tag ~ '_OUTB', phase, vss, vss, d.shifter_n) }}
{{- mos('M' ~ tag ~ 'LN2', tag ~ '_OUT', tag ~ '_INB', vss, vss, d.shifter_n) }}
{{- mos('M' ~ tag ~ 'LP1', tag ~ '_OUTB', tag ~ '_OUT', vddh, vddh, d.shifter_p) }}
{{- mos('M' ~ tag ~ 'LP2', tag ~ '_OUT', tag ~ '_OUTB', vddh, vddh, d.shifter_p) }}
{%- endmacro %}

{%- macro driver(tag, phase, tap, gate, d, vddh="VDDH", vddl="VDDL", vss="VSS") %}
{{- shifter(tag, phase, d, vddh, vddl, vss) }}

* {{ phase }} gate driver, edge-control last stage
{{- mos('M' ~ tag ~ 'BP', tag ~ '_MID', tag ~ '_' ~ tap, vddh, vddh, d.buffer_p) }}
{{- mos('M' ~ tag ~ 'BN', tag ~ '_MID', tag ~ '_' ~ tap, vss, vss, d.buffer_n) }}
{{- mos('M' ~ tag ~ 'EP', gate, tag ~ '_MID', vddh, vddh, d.edge_p) }}
{{- mos('M' ~ tag ~ 'EN', gate, tag ~ '_MID', vss, vss, d.edge_n) }}
{%- endmacro %}


{%- macro inv(name, a, y, dev, vddh="VDDH", vss="VSS") %}
{{- mos(name ~ 'P', y, a, vddh, vddh, dev.p) }}
{{- mos(name ~ 'N', y, a, vss, vss, dev.n) }}
{%- endmacro %}

{%- macro tgate(name, a, b, on, off, dev, vddh="VDDH", vss="VSS") %}
{{- mos(name ~ 'N', a, on, b, vss, dev.n) }}
{{- mos(name ~ 'P', a, off, b, vddh, dev.p) }}
{%- endmacro %}

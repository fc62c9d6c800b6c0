{#- Toggle stage of the ring divider, shared by the cell and the sizing decks -#}
{%- import "_devices.j2" as dev %}
{%- macro toggle(d) %}
.subckt ring_toggle CK Q VDDH VSS
{%- set flop = {'n': d.flop_n, 'p': d.flop_p} %}
* clock phases
{{- dev.inv('MCB', 'CK', 'CKB', flop) }}
{{- dev.inv('MCD', 'CKB', 'CKD', flop) }}

* master, open while the clock is low
{{- dev.tgate('MT1', 'QB', 'M', 'CKB', 'CKD', flop) }}
{{- dev.inv('MI1', 'M', 'MB', flop) }}
{{- dev.inv('MI2', 'MB', 'MF', flop) }}
{{- dev.tgate('MT2', 'MF', 'M', 'CKD', 'CKB', flop) }}

* slave, open while the clock is high
{{- dev.tgate('MT3', 'MB', 'S', 'CKD', 'CKB', flop) }}
{{- dev.inv('MI3', 'S', 'Q', flop) }}
{{- dev.inv('MI4', 'Q', 'QB', flop) }}
{{- dev.tgate('MT4', 'QB', 'S', 'CKB', 'CKD', flop) }}
.ends ring_toggle
{%- endmacro %}

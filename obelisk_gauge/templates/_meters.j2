{#- Charge meters and the step guide of the sizing's timing and confirmation runs -#}
{%- macro branch(name, meter_f) %}
* charge meters of branch {{ name }}: each capacitor holds its charge in fC
bq{{ name }} 0 mq{{ name }} i=-(i(vsp{{ name }})+i(vsb{{ name }}))*(time>0)
cq{{ name }} mq{{ name }} 0 {{ meter_f }}
rq{{ name }} mq{{ name }} 0 1e15
bcb{{ name }} 0 mcb{{ name }} i=min(abs(i(vsp{{ name }})),abs(i(vsn{{ name }})))*(time>0)
ccb{{ name }} mcb{{ name }} 0 {{ meter_f }}
rcb{{ name }} mcb{{ name }} 0 1e15
{%- endmacro %}

{%- macro guide(lines) %}
* step guide: ngspice lands on each corner, so the step stays short through every edge
vguide guide 0 pwl(
{%- for line in lines %}
{{ line }}
{%- endfor %}
+ )
rguide guide 0 1meg
{%- endmacro %}

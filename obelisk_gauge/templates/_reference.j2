{#- AC reference of a test cell: a copy with both phases low, DUT and REF held at Vdd/2 -#}
{%- macro copy(cell) %}
xac_{{ cell }} vddh vddh vddh vddl 0 0 0 acd_{{ cell }} acr_{{ cell }} {{ cell }}
vacd_{{ cell }} acd_{{ cell }} 0 dc {vdd/2} ac 1
vacr_{{ cell }} acr_{{ cell }} 0 dc {vdd/2} ac 1
{%- endmacro %}

{#- Run the AC analysis ahead of any transient; ngspice 45 prints no .meas ac figure beside .tran -#}
{%- macro control(cells, hz) %}
.control
ac lin 1 {{ hz }} {{ hz }}
{%- for cell in cells %}
let cacd_{{ cell }} = -imag(i(vacd_{{ cell }}))/(2*pi*{{ hz }})
let cacr_{{ cell }} = -imag(i(vacr_{{ cell }}))/(2*pi*{{ hz }})
print cacd_{{ cell }}
print cacr_{{ cell }}
{%- endfor %}
.endc
{%- endmacro %}

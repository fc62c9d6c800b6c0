{#- Pair and measure macros shared by the benches -#}
{%- macro pair(tag, c, cell="cbcm_pair") %}
vref_{{ tag }} sup_ref_{{ tag }} 0 {vdd}
vdut_{{ tag }} sup_dut_{{ tag }} 0 {vdd}
xpair_{{ tag }} sup_ref_{{ tag }} sup_dut_{{ tag }} vddh vddl 0 php_l phn_l dut_{{ tag }} ref_{{ tag }} {{ cell }}
{%- if c > 0 %}
cdut_{{ tag }} dut_{{ tag }} q_{{ tag }} {{ c }}f
vq_{{ tag }} q_{{ tag }} 0 0
{%- endif %}
{%- endmacro %}

{%- macro currents(tag, start, stop) %}
.meas tran iref_{{ tag }} avg i(vref_{{ tag }}) from={{ start }} to={{ stop }}
.meas tran idut_{{ tag }} avg i(vdut_{{ tag }}) from={{ start }} to={{ stop }}
{%- endmacro %}

{#- Tester pattern generator of PHP_L and PHN_L in XSPICE digital models -#}
{%- macro model(p, prefix="phase") %}
* clock source
v{{ prefix }}_cntl {{ prefix }}_cntl 0 0
a{{ prefix }}_clock {{ prefix }}_cntl {{ prefix }}_clock {{ prefix }}_osc
a{{ prefix }}_clockp {{ prefix }}_clock {{ prefix }}_clockp {{ prefix }}_buffer
a{{ prefix }}_clockn {{ prefix }}_clock {{ prefix }}_clockn {{ prefix }}_inverter

* non-overlap latch, the gap set by the delay line in each feedback path
a{{ prefix }}_php [{{ prefix }}_clockp {{ prefix }}_phn_late] {{ prefix }}_php {{ prefix }}_nor
a{{ prefix }}_phn [{{ prefix }}_clockn {{ prefix }}_php_late] {{ prefix }}_phn {{ prefix }}_nor
a{{ prefix }}_php_late {{ prefix }}_php {{ prefix }}_php_late {{ prefix }}_gap
a{{ prefix }}_phn_late {{ prefix }}_phn {{ prefix }}_phn_late {{ prefix }}_gap

* 1.8 V drivers at the level shifter inputs
a{{ prefix }}_out [{{ prefix }}_php {{ prefix }}_phn] [php_l phn_l] {{ prefix }}_dac

.model {{ prefix }}_osc d_osc(cntl_array=[-1 1] freq_array=[{{ p.f_hz }} {{ p.f_hz }}] duty_cycle=0.5
+ init_phase={{ p.init_phase_deg }})
.model {{ prefix }}_buffer d_buffer(rise_delay={{ p.gate }} fall_delay={{ p.gate }})
.model {{ prefix }}_inverter d_inverter(rise_delay={{ p.gate }} fall_delay={{ p.gate }})
.model {{ prefix }}_nor d_nor(rise_delay={{ p.gate }} fall_delay={{ p.gate }})
.model {{ prefix }}_gap d_buffer(rise_delay={{ p.gap_delay }} fall_delay={{ p.gap_delay }})
.model {{ prefix }}_dac dac_bridge(out_low=0 out_high={vddl} out_undef={vddl/2}
+ t_rise={{ p.edge }} t_fall={{ p.edge }})
{%- endmacro %}

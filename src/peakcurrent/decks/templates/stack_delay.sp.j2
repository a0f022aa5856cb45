* peakcurrent-bench stack delay balance: {{ title }}
* corner {{ corner.mos }}, {{ corner.temperature }} C, Vdd {{ vdd }} V, load {{ load }} F.
* One input drives every gate (the stack's gates together and the opposite device); it
* rises at t1 and falls at t2 with a linear 0-100 % ramp of {{ ramp }} s.
.lib "{{ mos_lib }}" {{ corner.mos }}
.temp {{ corner.temperature }}
.options {{ options }}

VDD vdd 0 {{ vdd }}
VIN in 0 PWL(0 0 {{ t1 }} 0 {{ t1 + ramp }} {{ vdd }} {{ t2 }} {{ vdd }} {{ t2 + ramp }} 0)
{% for line in lines %}
{{ line }}
{% endfor %}
CLOAD out 0 {{ load }}

.control
set num_threads=1
tran {{ step }} {{ stop }} 0 {{ step }}
meas tran t_in_r when v(in)={{ vdd / 2 }} rise=1
meas tran t_out_f when v(out)={{ vdd / 2 }} fall=1
meas tran t_in_f when v(in)={{ vdd / 2 }} fall=1
meas tran t_out_r when v(out)={{ vdd / 2 }} rise=1
meas tran v_low max v(out) from={{ t2 - ramp }} to={{ t2 }}
meas tran v_end min v(out) from={{ stop - ramp }} to={{ stop }}
let t_fall = t_out_f - t_in_r
let t_rise = t_out_r - t_in_f
echo "@@ 0 t_fall=$&t_fall t_rise=$&t_rise v_low=$&v_low v_end=$&v_end"
echo "@@ done"
quit
.endc
.end

* {{ cell }}: one full input cycle (rise then fall) for the energy conservation check
* corner {{ corner.name }}: {{ corner.mos }} / {{ corner.res }}, {{ corner.temperature }} C, {{ corner.vdd }} V
.lib "{{ mos_lib }}" {{ corner.mos }}
.lib "{{ res_lib }}" {{ corner.res }}
.include "{{ cell_spice }}"
.temp {{ corner.temperature }}
.options {{ options }}

VDD vdd 0 {{ corner.vdd }}
VSS vss 0 0
{% for pin, v in static.items() %}
V{{ pin }} {{ pin | lower }} 0 {{ v }}
{% endfor %}
V{{ related }} {{ related | lower }} 0 PWL({{ pwl }})
X1 {{ ports | join(' ') }} {{ subckt }}
VLOAD {{ out }} {{ out }}_load 0
CLOAD {{ out }}_load 0 {{ load_f }}

.control
set num_threads=1
tran {{ step }} {{ stop }} 0 {{ step }}
meas tran t_end1 when v({{ out }})={{ settle1 }} {{ dir1 }}=1 td={{ t1 }}
meas tran t_end2 when v({{ out }})={{ settle2 }} {{ dir2 }}=1 td={{ t2 }}
meas tran q1 integ i(VDD) from={{ t1 }} to=t_end1
meas tran q2 integ i(VDD) from={{ t2 }} to=t_end2
meas tran q_cycle integ i(VDD) from={{ t1 }} to=t_end2
echo "@@ 0 t_end1=$&t_end1 t_end2=$&t_end2 q1=$&q1 q2=$&q2 q_cycle=$&q_cycle"
quit
.endc
.end

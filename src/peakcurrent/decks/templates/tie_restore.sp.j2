* {{ cell }}: the tie output {{ out }} restoring its constant into a load held at the other rail
* corner {{ corner.name }}: {{ corner.mos }} / {{ corner.res }}, {{ corner.temperature }} C, {{ corner.vdd }} V
* A tie cell has no input edge: its load limit is measured on the one transient it
* drives, the return of its output to the constant after the load was held at the
* other rail (power-up, a coupled glitch).  The operating point is solved with the
* output held there (.ic), released at t = 0; the output's 20-80 % time (Liberty
* slew) and the RMS current into the load over the window t = 0 ... t_out,end are the
* limits method's two criteria.
.lib "{{ mos_lib }}" {{ corner.mos }}
.lib "{{ res_lib }}" {{ corner.res }}
.include "{{ cell_spice }}"
.temp {{ corner.temperature }}
.options {{ options }}

VDD vdd 0 {{ corner.vdd }}
VSS vss 0 0
X1 {{ ports | join(' ') }} {{ subckt }}
VLOAD {{ out }} {{ out }}_load 0
CLOAD {{ out }}_load 0 {{ points[0].load_f }}
.ic v({{ out }})={{ m.v_start }} v({{ out }}_load)={{ m.v_start }}

.control
set num_threads=1
{% for p in points %}
* ---- point {{ loop.index0 }}: load {{ p.load }}
alter CLOAD {{ p.load_f }}
* pass 1 (coarse): where the output edge ends, and how fast it is; the window is
* tripled, up to eight times (6561 x), until the output has settled (an RC-like
* restore: the window a load needs grows with it)
let c_stop = {{ p.coarse_stop }}
set s_stop = "$&c_stop"
tran {{ p.coarse_step }} $s_stop
let c_end = -1
meas tran c_end when v({{ out }})={{ m.v_settle }} {{ m.dir }}=1
repeat 8
if c_end < 0
let c_stop = 3 * c_stop
set s_stop = "$&c_stop"
let c_cstep = c_stop / 400
set s_cstep = "$&c_cstep"
destroy all
tran $s_cstep $s_stop
let c_end = -1
meas tran c_end when v({{ out }})={{ m.v_settle }} {{ m.dir }}=1
end
end
meas tran c_lo when v({{ out }})={{ m.v_lo }} {{ m.dir }}=1
meas tran c_hi when v({{ out }})={{ m.v_hi }} {{ m.dir }}=1
let c_edge = abs(c_hi - c_lo) / {{ m.slew_span }}
let c_step = max(min(c_edge / {{ step_points }}, {{ max_step }}), {{ min_step }})
let c_stop = c_end + max(2 * c_end, {{ settle_margin }})
set s_step = "$&c_step"
set s_stop = "$&c_stop"
destroy all
* pass 2 (fine): the maximum step scaled to the output edge
tran $s_step $s_stop 0 $s_step
meas tran t_lo when v({{ out }})={{ m.v_lo }} {{ m.dir }}=1
meas tran t_hi when v({{ out }})={{ m.v_hi }} {{ m.dir }}=1
meas tran t_end when v({{ out }})={{ m.v_settle }} {{ m.dir }}=1
meas tran iout_rms rms i(VLOAD) from=0 to=t_end
meas tran iout_max max i(VLOAD) from=0 to=t_end
meas tran iout_min min i(VLOAD) from=0 to=t_end
meas tran idd_rms rms i(VDD) from=0 to=t_end
echo "@@ {{ loop.index0 }} t_lo=$&t_lo t_hi=$&t_hi t_end=$&t_end iout_rms=$&iout_rms iout_max=$&iout_max iout_min=$&iout_min idd_rms=$&idd_rms step=$s_step"
destroy all
{% endfor %}
echo "@@ done"
quit
.endc
.end

* {{ title }}
* peakcurrent-bench internal-power playback deck of a sequential cell: {{ cell }}
* corner {{ corner.name }}: {{ corner.mos }} / {{ corner.res }}, {{ corner.temperature }} C, {{ corner.vdd }} V
* No .nodeset: every variant reaches its stored state by input events from t = 0 (a clock
* or enable pulse stores the data), then one measured edge of its related pin (the written
* library's normalized_driver_waveform) at t0.  Per variant: every output's level at t0,
* and the charge VDD delivers from t0 until {{ out }} has settled within the band of its
* final rail (an edge that moves it) or until the fixed end of the window (an edge that
* moves no output).
.lib "{{ mos_lib }}" {{ corner.mos }}
.lib "{{ res_lib }}" {{ corner.res }}
{% for inc in device_includes %}
.include "{{ inc }}"
{% endfor %}
.include "{{ cell_spice }}"
.temp {{ corner.temperature }}
.options {{ options }}

VDD vdd 0 {{ corner.vdd }}
VSS vss 0 0
{% for pin in inputs %}
V{{ pin }} {{ pin | lower }} 0 PWL({{ variants[0].pwl[pin] }})
{% endfor %}
X1 {{ ports | join(' ') }} {{ subckt }}
CLOAD {{ out }} 0 {{ variants[0].load_f }}

.control
set num_threads=1
{% for s in variants %}
* ---- variant {{ loop.index0 }}: {{ s.label }}
{% for pin in inputs %}
alter @V{{ pin }}[pwl] = [ {{ s.pwl[pin] }} ]
{% endfor %}
alter CLOAD {{ s.load_f }}
set s_stop = "{{ s.stop }}"
tran {{ s.step }} $s_stop 0 {{ s.step }}
{% if s.timed %}
let t_end = -1
meas tran t_end when v({{ out }})={{ s.v_settle }} {{ s.dir }}=1 td={{ s.t0 }}
* not settled by the stop time: three times longer, up to four times
repeat 4
if t_end < 0
let c_stop = {{ s.t0 }} + 3 * ($s_stop - {{ s.t0 }})
set s_stop = "$&c_stop"
destroy all
tran {{ s.step }} $s_stop 0 {{ s.step }}
let t_end = -1
meas tran t_end when v({{ out }})={{ s.v_settle }} {{ s.dir }}=1 td={{ s.t0 }}
end
end
* an overshoot beyond the rail: settled once it is back inside the band
let t_back = -1
meas tran t_back when v({{ out }})={{ s.v_over }} {{ s.over_dir }}=LAST td={{ s.t0 }}
let t_end = max(t_end, t_back)
meas tran q_vdd integ i(VDD) from={{ s.t0 }} to=t_end
{% else %}
meas tran q_vdd integ i(VDD) from={{ s.t0 }} to={{ s.t_stop }}
meas tran v_out_max max v({{ out }}) from={{ s.t0 }} to={{ s.t_stop }}
meas tran v_out_min min v({{ out }}) from={{ s.t0 }} to={{ s.t_stop }}
let t_end = {{ s.t_stop }}
{% endif %}
{% for o in outputs %}
meas tran v0_{{ o }} find v({{ o }}) at={{ s.t0 }}
{% endfor %}
echo "@@ {{ loop.index0 }} t_end=$&t_end q_vdd=$&q_vdd{% if not s.timed %} v_out_max=$&v_out_max v_out_min=$&v_out_min{% endif %}{% for o in outputs %} v0_{{ o }}=$&v0_{{ o }}{% endfor %}"
destroy all
{% endfor %}
echo "@@ done"
quit
.endc
.end

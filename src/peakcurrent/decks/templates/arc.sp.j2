* {{ title }}
* peakcurrent-bench transition deck: {{ cell }} {{ transition }}
* corner {{ corner.name }}: {{ corner.mos }} / {{ corner.res }}, {{ corner.temperature }} C, {{ corner.vdd }} V
* points (slew, load) are run in a .control loop; each writes one '@@' result line.
{% macro receiver_meas(p) %}
meas tran t_in_a when v({{ related | lower }})={{ m.v_in_a }} {{ m.in_dir }}=1 td={{ p.td }}
meas tran t_in_b when v({{ related | lower }})={{ m.v_in_b }} {{ m.in_dir }}=1 td={{ p.td }}
meas tran q_rc1 integ i(V{{ related }}) from=t_in_a to=t_in
meas tran q_rc2 integ i(V{{ related }}) from=t_in to=t_in_b
{%- endmacro %}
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
V{{ pin }} {{ pin | lower }} 0 PWL({{ first.pwl_text(pin) }})
{% endfor %}
X1 {{ ports | join(' ') }} {{ subckt }}
{% if nodeset %}
* the stored state of a sequential cell: its node voltages guide the operating point
.nodeset {% for n, v in nodeset %}v({{ n }})={{ v }} {% endfor %}

{% endif %}
{% if kind == 'three_state_disable' %}
* the output held at the output threshold by a probe source: the driver's current
* through it falls to zero when the cell disables it
VPROBE {{ out }} 0 {{ m.v_probe }}
{% else %}
VLOAD {{ out }} {{ out }}_load 0
CLOAD {{ out }}_load 0 {{ first_load }}
{% endif %}

.control
set num_threads=1
{% if raw_name %}
set filetype=binary
{% endif %}
{% for p in points %}
* ---- point {{ loop.index0 }}: slew {{ p.slew }} load {{ p.load }}
{% if kind != 'three_state_disable' %}
alter CLOAD {{ p.load_f }}
{% endif %}
alter @V{{ related }}[pwl] = [ {{ p.stim.pwl_text(related) }} ]
{% if kind == 'timed' %}
{% if p.predict %}
* edge and window predicted from earlier points of this deck (decks.window), no coarse pass
let c_edge = {{ p.predict.edge_share }} * max({% for k, w in p.predict.terms %}{{ ' + ' if not loop.first }}({{ '%.12g' % w }}) * $e_{{ k }}{% endfor %}, {{ p.predict.floor }} * $e_{{ p.predict.nearest }})
let c_win = max({% for k, w in p.predict.terms %}{{ ' + ' if not loop.first }}({{ '%.12g' % w }}) * $w_{{ k }}{% endfor %}, {{ p.predict.floor }} * $w_{{ p.predict.nearest }})
{% if step_input %}
let c_fast = min(c_edge, {{ p.stim.ramp }})
{% else %}
let c_fast = c_edge
{% endif %}
let c_step = max(min(c_fast / {{ step_points }}, {{ max_step }}), {{ min_step }})
let c_end = {{ p.stim.t0 }} + c_win
let c_stop = max(c_end + max({{ stop_extend }} * c_win, {{ settle_margin }}), {{ p.stim.t_in_end + settle_margin }})
set s_step = "$&c_step"
set s_stop = "$&c_stop"
set s_end = "$&c_end"
{% else %}
* pass 1 (coarse): where the output edge ends, and how fast it is
tran {{ p.coarse_step }} {{ p.coarse_stop }}
meas tran c_lo when v({{ out }})={{ m.v_lo }} {{ m.dir }}=1 td={{ p.td }}
meas tran c_hi when v({{ out }})={{ m.v_hi }} {{ m.dir }}=1 td={{ p.td }}
meas tran c_end when v({{ out }})={{ m.v_settle }} {{ m.dir }}=1 td={{ p.td }}
let c_edge = abs(c_hi - c_lo) / {{ m.slew_span }}
{% if step_input %}
let c_fast = min(c_edge, {{ p.stim.ramp }})
{% else %}
let c_fast = c_edge
{% endif %}
let c_step = max(min(c_fast / {{ step_points }}, {{ max_step }}), {{ min_step }})
let c_stop = c_end + max({{ stop_extend }} * (c_end - {{ p.stim.t0 }}), {{ settle_margin }})
set s_step = "$&c_step"
set s_stop = "$&c_stop"
set s_end = "$&c_end"
destroy all
{% endif %}
* pass 2 (fine): the maximum step scaled to the faster of the input and output
* edges; if the output has not settled by the stop time (slow tails of internal
* nodes), the stop time is tripled, up to four times
{% if pause %}
* paused at the expected end of the window (plus its tail) and resumed until the
* output has settled, is inside its band and the tail is simulated: the transient
* up to there is the one a run to the stop time makes (decks.window)
let c_check = max($s_end + max({{ tail }} * ($s_end - {{ p.stim.t0 }}), {{ settle_margin }}), {{ p.stim.t_in_end + settle_margin }})
set s_check = "$&c_check"
stop when time > $s_check
{% endif %}
tran $s_step $s_stop 0 $s_step
let t_end = -1
meas tran t_end when v({{ out }})={{ m.v_settle }} {{ m.dir }}=1 td={{ p.td }}
{% if pause %}
let p_k = 0
repeat {{ max_resumes }}
let p_k = p_k + 1
let p_now = time[length(time) - 1]
let p_off = abs(v({{ out }})[length(time) - 1] - {{ m.v_rail }})
let p_need = max(t_end + max({{ tail }} * (t_end - {{ p.stim.t0 }}), {{ settle_margin }}), {{ p.stim.t_in_end + settle_margin }})
let p_more = ((t_end lt 0) + (p_now lt p_need) + (p_off gt {{ m.band }})) * (p_now lt $s_stop)
if p_more
* not settled yet: a tenth of the time so far more; settled: up to its tail
let c_check = max(p_need, p_now + {{ resume_step }} * (p_now - {{ p.stim.t0 }}) * (t_end lt 0))
set s_check = "$&c_check"
delete all
if p_k lt {{ max_resumes }}
stop when time > $s_check
end
resume
let t_end = -1
meas tran t_end when v({{ out }})={{ m.v_settle }} {{ m.dir }}=1 td={{ p.td }}
end
end
delete all
{% endif %}
repeat 4
if t_end < 0
let c_stop = {{ p.stim.t0 }} + 3 * ($s_stop - {{ p.stim.t0 }})
set s_stop = "$&c_stop"
destroy all
tran $s_step $s_stop 0 $s_step
let t_end = -1
meas tran t_end when v({{ out }})={{ m.v_settle }} {{ m.dir }}=1 td={{ p.td }}
end
end
meas tran t_in when v({{ related | lower }})={{ m.v_in }} {{ m.in_dir }}=1 td={{ p.td }}
meas tran t_out when v({{ out }})={{ m.v_out }} {{ m.dir }}=1 td={{ p.td }}
meas tran t_lo when v({{ out }})={{ m.v_lo }} {{ m.dir }}=1 td={{ p.td }}
meas tran t_hi when v({{ out }})={{ m.v_hi }} {{ m.dir }}=1 td={{ p.td }}
* an output that overshoots beyond its rail has settled only once it is back
* inside the band: t_out,end is the later of the two
let t_back = -1
meas tran t_back when v({{ out }})={{ m.v_over }} {{ m.over_dir }}=LAST td={{ p.td }}
let t_end = max(t_end, t_back)
* this point's edge and window, for the points predicted from it
let c_e = abs(t_hi - t_lo) / {{ m.slew_span }}
let c_w = t_end - {{ p.stim.t0 }}
set e_{{ loop.index0 }} = "$&c_e"
set w_{{ loop.index0 }} = "$&c_w"
meas tran q_vdd integ i(VDD) from={{ p.stim.t0 }} to=t_end
meas tran q_vss integ i(VSS) from={{ p.stim.t0 }} to=t_end
* gross supply charge: what VDD delivers and takes back, without the cancellation of the net
let idd_abs = abs(i(VDD))
meas tran q_vdd_abs integ idd_abs from={{ p.stim.t0 }} to=t_end
meas tran q_in integ i(V{{ related }}) from={{ p.stim.t0 }} to=t_end
meas tran q_in_ramp integ i(V{{ related }}) from={{ p.stim.t0 }} to={{ p.stim.t_in_end }}
meas tran idd_avg avg i(VDD) from={{ p.stim.t0 }} to=t_end
meas tran idd_rms rms i(VDD) from={{ p.stim.t0 }} to=t_end
meas tran idd_max max i(VDD) from={{ p.stim.t0 }} to=t_end
meas tran idd_min min i(VDD) from={{ p.stim.t0 }} to=t_end
meas tran iout_avg avg i(VLOAD) from={{ p.stim.t0 }} to=t_end
meas tran iout_rms rms i(VLOAD) from={{ p.stim.t0 }} to=t_end
meas tran iout_max max i(VLOAD) from={{ p.stim.t0 }} to=t_end
meas tran iout_min min i(VLOAD) from={{ p.stim.t0 }} to=t_end
{% if pin_current %}
* the input pin's own current (a clock pin's stress)
meas tran iin_avg avg i(V{{ related }}) from={{ p.stim.t0 }} to=t_end
meas tran iin_rms rms i(V{{ related }}) from={{ p.stim.t0 }} to=t_end
meas tran iin_max max i(V{{ related }}) from={{ p.stim.t0 }} to=t_end
meas tran iin_min min i(V{{ related }}) from={{ p.stim.t0 }} to=t_end
{% endif %}
{% if raw_name %}
* CCS (measure.ccs): the current into the load, for the output_current vector of this
* point, and the input pin's charge over the two halves of its edge (receiver capacitance)
write {{ raw_name }}_{{ loop.index0 }}.raw i(VLOAD)
{{ receiver_meas(p) }}
meas tran q_out integ i(VLOAD) from={{ p.stim.t0 }} to=t_end
meas tran v_start find v({{ out }}) at={{ p.stim.t0 }}
{% endif %}
echo "@@ {{ loop.index0 }} t_in=$&t_in t_out=$&t_out t_lo=$&t_lo t_hi=$&t_hi t_end=$&t_end q_vdd=$&q_vdd q_vdd_abs=$&q_vdd_abs q_vss=$&q_vss q_in=$&q_in q_in_ramp=$&q_in_ramp idd_avg=$&idd_avg idd_rms=$&idd_rms idd_max=$&idd_max idd_min=$&idd_min iout_avg=$&iout_avg iout_rms=$&iout_rms iout_max=$&iout_max iout_min=$&iout_min{% if pin_current %} iin_avg=$&iin_avg iin_rms=$&iin_rms iin_max=$&iin_max iin_min=$&iin_min{% endif %}{% if raw_name %} t_in_a=$&t_in_a t_in_b=$&t_in_b q_rc1=$&q_rc1 q_rc2=$&q_rc2 q_out=$&q_out v_start=$&v_start{% endif %} step=$s_step stop=$s_stop"
{% elif kind == 'three_state_disable' %}
tran {{ p.fine_step }} {{ p.fixed_stop + 2 * p.fine_step }} 0 {{ p.fine_step }}
meas tran i_on find i(VPROBE) at={{ p.stim.t0 }}
let i_rel = i_on * {{ m.f_out }}
set s_rel = "$&i_rel"
meas tran t_in when v({{ related | lower }})={{ m.v_in }} {{ m.in_dir }}=1 td={{ p.td }}
meas tran t_out when i(VPROBE)=$s_rel cross=1 td={{ p.td }}
meas tran i_off find i(VPROBE) at={{ p.fixed_stop }}
{% if receiver %}
* the input pin's charge over the two halves of its edge (receiver capacitance, measure.ccs)
{{ receiver_meas(p) }}
echo "@@ {{ loop.index0 }} t_in=$&t_in t_out=$&t_out i_on=$&i_on i_off=$&i_off t_in_a=$&t_in_a t_in_b=$&t_in_b q_rc1=$&q_rc1 q_rc2=$&q_rc2"
{% else %}
echo "@@ {{ loop.index0 }} t_in=$&t_in t_out=$&t_out i_on=$&i_on i_off=$&i_off"
{% endif %}
{% else %}
* passive: the input moves, the output must not
tran {{ p.fine_step }} {{ p.fixed_stop + 2 * p.fine_step }} 0 {{ p.fine_step }}
meas tran q_vdd integ i(VDD) from={{ p.stim.t0 }} to={{ p.fixed_stop }}
meas tran q_in integ i(V{{ related }}) from={{ p.stim.t0 }} to={{ p.fixed_stop }}
meas tran v_out_max max v({{ out }}) from={{ p.stim.t0 }} to={{ p.fixed_stop }}
meas tran v_out_min min v({{ out }}) from={{ p.stim.t0 }} to={{ p.fixed_stop }}
{% if pin_current %}
* the supply current and the input pin's own current of the edge that moves no output
meas tran idd_avg avg i(VDD) from={{ p.stim.t0 }} to={{ p.fixed_stop }}
meas tran idd_rms rms i(VDD) from={{ p.stim.t0 }} to={{ p.fixed_stop }}
meas tran idd_max max i(VDD) from={{ p.stim.t0 }} to={{ p.fixed_stop }}
meas tran idd_min min i(VDD) from={{ p.stim.t0 }} to={{ p.fixed_stop }}
meas tran iin_avg avg i(V{{ related }}) from={{ p.stim.t0 }} to={{ p.fixed_stop }}
meas tran iin_rms rms i(V{{ related }}) from={{ p.stim.t0 }} to={{ p.fixed_stop }}
meas tran iin_max max i(V{{ related }}) from={{ p.stim.t0 }} to={{ p.fixed_stop }}
meas tran iin_min min i(V{{ related }}) from={{ p.stim.t0 }} to={{ p.fixed_stop }}
{% endif %}
{% if receiver %}
* the input pin's charge over the two halves of its edge (receiver capacitance, measure.ccs)
meas tran t_in when v({{ related | lower }})={{ m.v_in }} {{ m.in_dir }}=1 td={{ p.td }}
{{ receiver_meas(p) }}
{% endif %}
echo "@@ {{ loop.index0 }} q_vdd=$&q_vdd q_in=$&q_in v_out_max=$&v_out_max v_out_min=$&v_out_min{% if pin_current %} idd_avg=$&idd_avg idd_rms=$&idd_rms idd_max=$&idd_max idd_min=$&idd_min iin_avg=$&iin_avg iin_rms=$&iin_rms iin_max=$&iin_max iin_min=$&iin_min{% endif %}{% if receiver %} t_in=$&t_in t_in_a=$&t_in_a t_in_b=$&t_in_b q_rc1=$&q_rc1 q_rc2=$&q_rc2{% endif %}"
{% endif %}
destroy all
{% endfor %}
echo "@@ done"
quit
.endc
.end

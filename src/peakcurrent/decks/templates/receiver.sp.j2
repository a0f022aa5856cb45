* {{ title }}
* peakcurrent-bench receiver capacitance deck (verify.receiver_playback): {{ cell }} {{ transition }}
* corner {{ corner.name }}: {{ corner.mos }} / {{ corner.res }}, {{ corner.temperature }} C, {{ corner.vdd }} V
* the input edge is the library's own driver waveform; the pin's charge is integrated
* between the times that waveform puts on its thresholds (given, not measured here);
* the transient stops once the edge has passed its last threshold.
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
V{{ pin }} {{ pin | lower }} 0 PWL({{ points[0].stim.pwl_text(pin) }})
{% endfor %}
X1 {{ ports | join(' ') }} {{ subckt }}
{% if hold is not none %}
* the output held where the characterisation's release decks hold it
VHOLD {{ out }} 0 {{ hold }}
{% else %}
CLOAD {{ out }} 0 {{ points[0].load_f }}
{% endif %}

.control
set num_threads=1
{% for p in points %}
* ---- point {{ loop.index0 }}: slew {{ p.slew_s }} s load {{ p.load_f }} F
{% if hold is none %}
alter CLOAD {{ p.load_f }}
{% endif %}
alter @V{{ related }}[pwl] = [ {{ p.stim.pwl_text(related) }} ]
tran {{ '%.6e' % p.step }} {{ '%.6e' % p.stop }} 0 {{ '%.6e' % p.step }}
meas tran q_1 integ i(V{{ related }}) from={{ '%.9e' % p.t_a }} to={{ '%.9e' % p.t_mid }}
meas tran q_2 integ i(V{{ related }}) from={{ '%.9e' % p.t_mid }} to={{ '%.9e' % p.t_b }}
echo "@@ {{ loop.index0 }} q_1=$&q_1 q_2=$&q_2"
destroy all
{% endfor %}
echo "@@ done"
quit
.endc
.end

* peakcurrent-bench gate-driven stage: a linear ramp drives {{ driver }}, whose output
* (node a, loaded by CA besides the cell's own input) drives {{ cell }} pin {{ pin }}
* ({{ side | join(', ') or 'no side inputs' }}); the cell's output carries CLOAD.
* corner {{ corner.name }}: {{ corner.mos }} / {{ corner.res }}, {{ corner.temperature }} C, {{ corner.vdd }} V
* Points run in a .control loop; each writes one '@@' line.
.lib "{{ mos_lib }}" {{ corner.mos }}
.lib "{{ res_lib }}" {{ corner.res }}
.include "{{ cell_spice }}"
.temp {{ corner.temperature }}
.options {{ options }}

VDD vdd 0 {{ corner.vdd }}
VSS vss 0 0
VIN src 0 PWL({{ points[0].pwl }})
XD {{ driver_ports | join(' ') }} {{ driver }}
CA a 0 {{ points[0].c_a }}
{% for name, value in side_sources %}
V{{ name }} {{ name | lower }} 0 {{ value }}
{% endfor %}
X1 {{ ports | join(' ') }} {{ cell }}
CLOAD y 0 {{ points[0].load }}

.control
set num_threads=1
{% for p in points %}
* ---- point {{ loop.index0 }}: driver input {{ p.src_edge }}, CA {{ p.c_a }} F, load {{ p.load }} F
alter CA {{ p.c_a }}
alter CLOAD {{ p.load }}
alter @VIN[pwl] = [ {{ p.pwl }} ]
tran {{ p.step }} {{ p.stop }} 0 {{ p.step }}
meas tran a_lo when v(a)={{ p.a_lo }} {{ p.a_dir }}=1
meas tran a_hi when v(a)={{ p.a_hi }} {{ p.a_dir }}=1
meas tran a_mid when v(a)={{ p.a_mid }} {{ p.a_dir }}=1
meas tran y_lo when v(y)={{ p.y_lo }} {{ p.y_dir }}=1
meas tran y_hi when v(y)={{ p.y_hi }} {{ p.y_dir }}=1
meas tran y_mid when v(y)={{ p.y_mid }} {{ p.y_dir }}=1
echo "@@ {{ loop.index0 }} a_lo=$&a_lo a_hi=$&a_hi a_mid=$&a_mid y_lo=$&y_lo y_hi=$&y_hi y_mid=$&y_mid"
destroy all
{% endfor %}
echo "@@ done"
quit
.endc
.end

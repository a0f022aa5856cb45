* {{ cell }}: static logic playback, every requested input state
* corner {{ corner.name }}: {{ corner.mos }} / {{ corner.res }}, {{ corner.temperature }} C, {{ corner.vdd }} V
* each output is pulled weakly ({{ r_pull }} ohm) to mid-rail: a driven output sits at
* its rail, a high-impedance one drifts to the middle
.lib "{{ mos_lib }}" {{ corner.mos }}
.lib "{{ res_lib }}" {{ corner.res }}
.include "{{ cell_spice }}"
.temp {{ corner.temperature }}
.options {{ options }}

VDD vdd 0 {{ corner.vdd }}
VSS vss 0 0
VMID mid 0 {{ corner.vdd / 2 }}
{% for pin in inputs %}
V{{ pin }} {{ pin | lower }} 0 DC 0
{% endfor %}
X1 {{ ports | join(' ') }} {{ subckt }}
{% for out in outputs %}
RPULL_{{ out }} {{ out | lower }} mid {{ r_pull }}
{% endfor %}

.control
set num_threads=1
{% for state in states %}
{% for pin, value in state.items() %}
alter V{{ pin }} dc = {{ value * corner.vdd }}
{% endfor %}
op
{% for out in outputs %}
let v_{{ out | lower }} = v({{ out | lower }})
{% endfor %}
echo "@@ {{ loop.index0 }}{% for out in outputs %} v_{{ out }}=$&v_{{ out | lower }}{% endfor %}"
destroy all
{% endfor %}
echo "@@ done"
quit
.endc
.end

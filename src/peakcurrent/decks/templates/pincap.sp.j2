* {{ cell }}: small-signal capacitance of input {{ pin }} across the supply (C-V)
* corner {{ corner.name }}: {{ corner.mos }} / {{ corner.res }}, {{ corner.temperature }} C, {{ corner.vdd }} V
* A cell whose input has no transistor gate behind it (antennanp: a diode to each rail)
* is measured as a junction: C(V) = Im(Y) / (2 pi f) at each DC bias, f well below the
* junction's RC corner; the pin capacitance is the charge from 0 to Vdd over Vdd.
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
{% for p in inputs %}
V{{ p }} {{ p | lower }} 0 DC 0{% if p == pin %} AC 1{% endif %}

{% endfor %}
X1 {{ ports | join(' ') }} {{ subckt }}

.control
set num_threads=1
{% for v in biases %}
alter V{{ pin }} dc = {{ v }}
ac lin 1 {{ freq }} {{ freq }}
let c_pin = -imag(i(V{{ pin }})) / (2 * pi * {{ freq }})
echo "@@ {{ loop.index0 }} v={{ v }} c=$&c_pin"
destroy all
{% endfor %}
echo "@@ done"
quit
.endc
.end

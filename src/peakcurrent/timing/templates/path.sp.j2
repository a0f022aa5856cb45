* {{ title }}
* peakcurrent-bench timed path: {{ description }}
* corner {{ corner.name }}: {{ corner.mos }} / {{ corner.res }}, {{ corner.temperature }} C, {{ corner.vdd }} V
* wires: {{ rc_text }}
* the input port rises at {{ t_rise }} s and falls at {{ t_fall }} s ({{ drive }}, {{ ramp }} s 0-100 %);
* every measured node writes one '@@' line per input edge.
.lib "{{ mos_lib }}" {{ corner.mos }}
.lib "{{ res_lib }}" {{ corner.res }}
.include "{{ cell_spice }}"
.temp {{ corner.temperature }}
.options {{ options }}

VDD vdd 0 {{ corner.vdd }}
VSS vss 0 0
VIN {{ in_node }} 0 PWL({{ vin_pwl }})
{% for x in instances %}
X{{ x.inst }} {{ x.nodes | join(' ') }} {{ x.subckt }}
{% endfor %}
{% for r in resistors %}
{{ r.name }} {{ r.a }} {{ r.b }} {{ r.value }}
{% endfor %}
{% for c in capacitors %}
{{ c.name }} {{ c.node }} 0 {{ c.value }}
{% endfor %}
CLOAD {{ out_node }} 0 {{ load_f }}

.control
set num_threads=1
tran {{ step }} {{ stop }} 0 {{ step }}
{% for m in measures %}
meas tran m{{ m.index }}_t50 when v({{ m.node }})={{ m.v50 }} {{ m.dir }}=1 td={{ m.td }}
meas tran m{{ m.index }}_tlo when v({{ m.node }})={{ m.v_lo }} {{ m.dir }}=1 td={{ m.td }}
meas tran m{{ m.index }}_thi when v({{ m.node }})={{ m.v_hi }} {{ m.dir }}=1 td={{ m.td }}
meas tran m{{ m.index }}_vend find v({{ m.node }}) at={{ m.t_end }}
echo "@@ {{ m.index }} t50=$&m{{ m.index }}_t50 tlo=$&m{{ m.index }}_tlo thi=$&m{{ m.index }}_thi vend=$&m{{ m.index }}_vend"
{% endfor %}
echo "@@ done"
quit
.endc
.end

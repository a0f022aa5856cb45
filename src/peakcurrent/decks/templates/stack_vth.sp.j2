* peakcurrent-bench device sweeps: {{ dev.name }} ({{ dev.model }} w={{ dev.w }} l={{ dev.l }})
* corner {{ corner.mos }}, {{ corner.temperature }} C.  Source and bulk at 0 V; for the pmos
* the gate and drain are swept negative, so |Vgs| and |Vds| are the device's magnitudes.
* Each sweep writes the swept voltage and |Id| to a data file; Python extracts from it.
.lib "{{ mos_lib }}" {{ corner.mos }}
.temp {{ corner.temperature }}
.options {{ options }}

VD d 0 0
VG g 0 0
{{ dev.line }}

.control
set num_threads=1
{% for sw in sweeps %}
* sweep {{ loop.index0 }}: {{ sw.swept }} from 0 to {{ sw.stop }}, {{ sw.fixed }} at {{ sw.fixed_v }} V
alter {{ sw.fixed }} dc = {{ sw.fixed_v }}
dc {{ sw.swept }} 0 {{ sw.stop }} {{ sw.step }}
let id_abs = abs(i(VD))
wrdata {{ sw.file }} id_abs
echo "@@ {{ loop.index0 }} points=$&length(id_abs)"
destroy all
{% endfor %}
echo "@@ done"
quit
.endc
.end

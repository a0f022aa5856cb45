* peakcurrent-bench stack current: {{ title }}
* corner {{ corner.mos }}, {{ corner.temperature }} C, Vdd {{ vdd }} V.
* Every gate on (|Vgs| = Vdd at the device next to the rail), the stack's far end at the
* opposite rail (|Vds| = Vdd across the whole stack); the supply current is the drive.
.lib "{{ mos_lib }}" {{ corner.mos }}
.temp {{ corner.temperature }}
.options {{ options }}

VHI hi 0 {{ vdd }}
VGATE gate 0 {{ gate_v }}
{% for line in lines %}
{{ line }}
{% endfor %}

.control
set num_threads=1
op
let i_drive = abs(i(VHI))
echo "@@ 0 i_drive=$&i_drive{% for n in probes %} v_{{ n }}=$&v({{ n }}){% endfor %}"
echo "@@ done"
quit
.endc
.end

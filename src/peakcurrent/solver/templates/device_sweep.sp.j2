* peakcurrent-bench device sweep, corner {{ corner.name }}: {{ corner.mos }}, {{ corner.temperature }} C, {{ corner.vdd }} V
* One session sweeps every listed transistor geometry (bulk at its rail) over the
* (Vg, Vd, Vs) grid {{ v0 }} .. {{ v1 }} V:
*   dc.raw    drain current from DC sweeps (step {{ dc_step }} V; VD inner, VG outer, one plot per VS)
*   ac.raw    terminal currents of three copies of each transistor whose gate, drain or
*             source is driven by a 1 V AC source at {{ freq }} Hz (omega = {{ omega }} rad/s),
*             one plot per bias point of the {{ ac_step }} V grid (VG innermost, then VD, then VS)
*   check_op.raw / check_ac.raw  the same at {{ checks | length }} seeded off-grid bias points
* Each copy's terminals hang from the shared nodes g, d, s through 0 V sources whose
* branch currents are the device's terminal currents.
.lib "{{ mos_lib }}" {{ corner.mos }}
.temp {{ corner.temperature }}
.options {{ options }}

VG g 0 0
VD d 0 0
VS s 0 0
VBN bn 0 0
VBP bp 0 {{ corner.vdd }}
{% for geo in geometries %}
* geometry {{ loop.index0 }}: {{ geo.key }}
{% set k = loop.index0 %}
{% for c in 'gds' %}
VG{{ k }}{{ c }} g g{{ k }}{{ c }} 0{% if c == 'g' %} ac 1{% endif %}

VD{{ k }}{{ c }} d d{{ k }}{{ c }} 0{% if c == 'd' %} ac 1{% endif %}

VS{{ k }}{{ c }} s s{{ k }}{{ c }} 0{% if c == 's' %} ac 1{% endif %}

X{{ k }}{{ c }} d{{ k }}{{ c }} g{{ k }}{{ c }} s{{ k }}{{ c }} {{ 'bp' if geo.polarity == 'pmos' else 'bn' }} {{ geo.model }} {{ geo.params }}
{% endfor %}
{% endfor %}

.control
set num_threads=1
set filetype=binary
set appendwrite
* ---- DC: drain current of the gate-driven copy of every geometry
{% for vs in dc_values %}
alter VS dc = {{ vs }}
dc VD {{ v0 }} {{ v1 }} {{ dc_step }} VG {{ v0 }} {{ v1 }} {{ dc_step }}
write dc.raw {% for geo in geometries %}i(vd{{ loop.index0 }}g) {% endfor %}

destroy all
{% endfor %}
* ---- AC: the 3x3 capacitance matrix of every geometry at every bias point
foreach vs {{ ac_values | join(' ') }}
alter VS dc = $vs
foreach vd {{ ac_values | join(' ') }}
alter VD dc = $vd
foreach vg {{ ac_values | join(' ') }}
alter VG dc = $vg
ac lin 1 {{ freq }} {{ freq }}
write ac.raw {% for geo in geometries %}{% set k = loop.index0 %}{% for c in 'gds' %}i(vg{{ k }}{{ c }}) i(vd{{ k }}{{ c }}) i(vs{{ k }}{{ c }}) {% endfor %}{% endfor %}

destroy all
end
end
end
* ---- off-grid check points
{% for vg, vd, vs in checks %}
alter VG dc = {{ vg }}
alter VD dc = {{ vd }}
alter VS dc = {{ vs }}
op
write check_op.raw {% for geo in geometries %}i(vd{{ loop.index0 }}g) {% endfor %}

destroy all
ac lin 1 {{ freq }} {{ freq }}
write check_ac.raw {% for geo in geometries %}{% set k = loop.index0 %}{% for c in 'gds' %}i(vg{{ k }}{{ c }}) i(vd{{ k }}{{ c }}) i(vs{{ k }}{{ c }}) {% endfor %}{% endfor %}

destroy all
{% endfor %}
echo "@@ done"
quit
.endc
.end

# The nine cells at every corner: decks, points, wall time

Each corner's `make CORNER=<corner> JOBS=<jobs>` (characterise, max_capacitance and em tables where the limits column says so, Liberty, merge, check with OpenSTA and Yosys; then `report`), run fresh one corner after another on a machine of 8 cores shared with other work. Supply and temperature are read from each kit library's operating_conditions. Produced by `python3 benchmarks/pvt_runs.py`.

| corner | sections | temperature | supply | compared against | grid | limits | decks | points | jobs | characterise | whole make | CPU per point | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | mos_tt/res_typ | 25 C | 1.2 V | typ_1p20V_25C | refined | yes | 273 | 5200 | 5 | 229 s | 316 s | 189 ms | ok |
| typ_1p50V_25C | mos_tt/res_typ | 25 C | 1.5 V | typ_1p50V_25C | refined | yes | 273 | 5200 | 5 | 212 s | 298 s | 184 ms | ok |
| slow_1p08V_125C | mos_ss/res_wcs | 125 C | 1.08 V | slow_1p08V_125C | refined | yes | 273 | 5200 | 5 | 266 s | 331 s | 209 ms | ok |
| slow_1p35V_125C | mos_ss/res_wcs | 125 C | 1.35 V | slow_1p35V_125C | refined | yes | 273 | 5200 | 5 | 196 s | 266 s | 184 ms | ok |
| fast_1p32V_m40C | mos_ff/res_bcs | -40 C | 1.32 V | fast_1p32V_m40C | refined | yes | 273 | 5200 | 5 | 182 s | 258 s | 175 ms | ok |
| fast_1p65V_m40C | mos_ff/res_bcs | -40 C | 1.65 V | fast_1p65V_m40C | refined | yes | 273 | 5200 | 5 | 204 s | 293 s | 209 ms | ok |
| sf | mos_sf/res_typ | 25 C | 1.2 V | no kit reference | refined | yes | 273 | 5200 | 5 | 199 s | 287 s | 200 ms | ok |
| fs | mos_fs/res_typ | 25 C | 1.2 V | no kit reference | refined | yes | 273 | 5200 | 5 | 207 s | 282 s | 189 ms | ok |

Grid: `refined` the shipped run configuration (`grid_refined.toml`, every kit point plus refinement), `kit` the kit's own 7 x 7 grids (`make CONFIG=`); both hold every kit point, so the accuracy reports compare point for point either way. Decks: ngspice processes of the characterisation (transition chunks, leakage); points: (slew, load) points of every timing and passive transition. CPU per point: the CPU time of every process the corner's make started (ngspice, Python, OpenSTA, Yosys) over its points.

## The whole kit at one corner (planned, not run)

Every cell `peakcurrent cells` characterises, planned at typ_1p20V_25C on the same grid (49 points per deck): the decks and points are counted from the plans; the times are an estimate, the points times the nine-cell runs' mean CPU time per point, spread perfectly over 8 and 2 cores.

| cells | decks | points | CPU per point (nine cells) | estimate on 8 cores | estimate on 2 cores |
|---|---|---|---|---|---|
| 79 | 3882 | 66768 | 192 ms | 27 min | 107 min |

Largest cells by points: sg13g2_mux4_1 12288, sg13g2_a221oi_1 4304, sg13g2_sdfbbp_1 3904, sg13g2_a22oi_1 2240, sg13g2_sdfrbp_1 2208.

## The whole library per corner (measured)

Not run yet (`python3 benchmarks/whole_library.py`).

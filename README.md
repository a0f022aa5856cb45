# peakcurrent-bench

A characterisation and regression bench for nine IHP SG13G2 standard cells
(sg13g2_inv_1, nand2_1, nor3_1, a21oi_1, o21ai_1, xor2_1, mux2_1, ebufn_2, buf_8).
It runs ngspice on the kit's transistor netlists and writes Liberty that OpenSTA and
Yosys read, with NLDM timing, the reference paper's power method and per-arc current
stress (average, RMS and peak of the supply and output currents).

## Two commands

On a fresh machine of this kind (ngspice 45, OpenSTA `sta`, Yosys on the PATH,
`PDK_ROOT` pointing at the folder that holds `ihp-sg13g2`):

```
python3 -m pip install -e . && make      # install, then characterise the nine cells at tt
make test                                # install, then run the whole test suite (CI runs this)
```

`make` writes `build/results/tt/<cell>.json` (every measured number, SI units),
per-cell Liberty in `build/lib/tt/cells/` and the merged library
`build/lib/tt/peakcurrent_sg13g2_tt_1p20V_25C.lib`, then checks it (structure with
liberty-parser, OpenSTA read, Yosys mapping). `make CORNER=ss` / `CORNER=ff` runs the
other kit corners; `make report` writes `reports/accuracy_<corner>.md`.
`make sample` refreshes `samples/peakcurrent_sg13g2_tt_1p20V_25C.lib`.

The project sets `PDK=ihp-sg13g2` itself for every ngspice run (whatever the
environment says), copies the kit's `.spiceinit` beside every deck and runs each
ngspice single-threaded.

## Layout

`src/peakcurrent/`: `kit` (paths, corners, netlists, Liberty header) → `arcs`
(function, arcs, when states) → `decks` (jinja2 `.sp.j2` templates) → `spice`
(ngspice runner, `.measure` parsing) → `measure` (delay, slew, the paper's energy,
current statistics) → `characterize` (jobs, process pool, JSON results) →
`liberty` (writer, merge, structural check) → `report`; `tools` runs OpenSTA and Yosys.

## Packages

numpy, scipy, liberty-parser, jinja2 and pytest as requested; matplotlib for the
report histograms. All are served by PyPI here; none is substituted.

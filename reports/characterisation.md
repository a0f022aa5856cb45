# How the characterisation runs, and the measurements behind its rules

All figures from this checkout on this machine kind (ngspice 45, 8 cores shared with
other work while measured; CI has 2).

## Decks

One ngspice process runs one chunk of one transition's (slew, load) points in a
`.control` loop: `alter` the load and the input PWL, a coarse `tran` that finds the
output edge, a fine `tran` whose maximum step is the faster of the input ramp and the
output 20–80 % time divided by `step_points` (40), the `.measure`s, `destroy all`.
If the output has not settled by the fine pass's stop time (slow tails of internal
nodes, e.g. nand2_1 charging its stack node), the stop time is tripled, up to four
times; a point whose output still has not settled is an error naming it.

## The maximum-step rule against a much finer reference

`python3 benchmarks/step_rule.py` — inv_1, nand2_1, xor2_1, buf_8, two transitions
each, the full 7×7 grid; reference: step_points 400 and reltol 1e-4. Error relative
to max(|reference|, 5 % of the transition's largest value).

| quantity | worst error, trap, step / 40 (default) | trap, step / 100 | gear, step / 40 |
|---|---|---|---|
| delay | 0.10 % | 0.03 % | 0.32 % |
| slew | 0.85 % | 0.13 % | 2.37 % |
| supply energy | 0.85 % | 0.19 % | 2.66 % |
| I(VDD) peak | 6.35 % | 10.66 % | 4.00 % |
| I(VDD) RMS | 0.51 % | 0.05 % | 1.36 % |
| I(out) peak | 1.63 % | 1.32 % | 1.79 % |
| I(out) RMS | 0.29 % | 0.05 % | 1.38 % |

The rule is kept at step / 40 with trap: delay and slew within 1 %, energies and RMS
currents within 1 %. The one quantity it does not hold to 5 % is the supply-current
peak of a *falling* output at the fastest input ramp (nand2_1 A rise, 0.0186 ns, the
largest loads): that peak is the input's coupling spike through the pull-up's gate
capacitance, a current step at the ramp's corner where trapezoidal integration rings;
gear reduces it to 4 % but costs accuracy everywhere else (gear column), and a finer
step alone does not help (10.7 % at step / 100: the ringing follows the step). The regression bench's tolerance on `idd_peak` (5 %) and the solver checks use
the same decks, so they compare like with like.

## Chunked decks give the same numbers as one point per deck

`tests/test_core_ngspice.py::test_chunked_loop_equals_one_point_per_deck` runs three
points of a nand2_1 arc in one deck and in three decks and requires every quantity to
agree to 1e-6 relative; the throughput benchmark below found a largest relative
difference of 0 over 714 points.

## Throughput

`python3 benchmarks/throughput.py --jobs 4` (inv_1, nand2_1, xor2_1: every timing and
passive transition on the kit grid, 714 points, 4 workers, machine shared):

| way | time | points/s |
|---|---|---|
| one ngspice process per point | 51.6 s | 13.8 |
| one process per chunk of a transition (45 points per deck) | 42.2 s | 16.9 |

Ratio 1.22×. The decks' own work (a coarse and a fine transient per point, the
settle search) now dominates the model-library parse that chunking saves, so the
gain is smaller than for single-pass one-point decks; the chunk size is chosen so
that every worker gets about four decks (`characterize.run.chunk_size`), slowest first.

## Run times

| run | workers | time |
|---|---|---|
| all nine cells at tt, 7×7, timing + power + leakage + passive (137 decks) | 8 | 94 s |
| the same plus max_capacitance and em tables (`make`) | 5 | 152 s |
| ss corner | 4 | 202 s |
| ff corner | 4 | 126 s |

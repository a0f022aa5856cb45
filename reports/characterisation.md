# How the characterisation runs, and the measurements behind its rules

All figures from this checkout on this machine kind (ngspice 45, 8 cores shared with
other work while measured; CI has 2).

## Decks

One ngspice process runs one chunk of one transition's (slew, load) points in a
`.control` loop: `alter` the load and the input PWL, a coarse `tran` that finds the
output edge, a fine `tran` whose maximum step is the faster of the input ramp and the
output 20–80 % time divided by `step_points` (40), at most `max_step` (10 ps), the
`.measure`s, `destroy all`.  The 10 ps cap exists because a cell's internal nodes
switch in tens of picoseconds even when its input and output edges take nanoseconds:
without it mux2_1's output-current peak at slew 1.263 ns, 0.3 pF came out 248.7 µA
against 230.1 µA converged (caps of 10, 5 and 2 ps all give 230.0–230.1 µA).
If the output has not settled by the fine pass's stop time (slow tails of internal
nodes, e.g. nand2_1 charging its stack node), the stop time is tripled, up to four
times; a point whose output still has not settled is an error naming it.

## The maximum-step rule against a much finer reference

`python3 benchmarks/step_rule.py` — inv_1, nand2_1, xor2_1, buf_8, two transitions
each, the full 7×7 grid; reference: step_points 400 and reltol 1e-4. Error relative
to max(|reference|, 5 % of the transition's largest value). The first column is the
default rule; the other three were measured before the 10 ps cap, to choose it.

| quantity | default: trap, step / 40, ≤ 10 ps | trap, step / 40, no cap | trap, step / 100, no cap | gear, step / 40, no cap |
|---|---|---|---|---|
| delay | 0.04 % | 0.10 % | 0.03 % | 0.32 % |
| slew | 0.49 % | 0.85 % | 0.13 % | 2.37 % |
| supply energy | 0.29 % | 0.85 % | 0.19 % | 2.66 % |
| I(VDD) peak | 6.35 % | 6.35 % | 10.66 % | 4.00 % |
| I(VDD) RMS | 0.19 % | 0.51 % | 0.05 % | 1.36 % |
| I(out) peak | 0.75 % | 1.63 % | 1.32 % | 1.79 % |
| I(out) RMS | 0.29 % | 0.29 % | 0.05 % | 1.38 % |

The rule is step / 40 with trap and the 10 ps cap: delay and slew within 0.5 %,
energies and RMS currents within 0.3 %. The one quantity it does not hold to 5 % is the supply-current
peak of a *falling* output at the fastest input ramp (nand2_1 A rise, 0.0186 ns, the
largest loads): that peak is the input's coupling spike through the pull-up's gate
capacitance, a current step at the ramp's corner where trapezoidal integration rings;
gear reduces it to 4 % but costs accuracy everywhere else (gear column), and a finer
step alone does not help (10.7 % at step / 100: the ringing follows the step). The regression bench's tolerance on `idd_peak` (10 %, from the measured spread of its quiet change sets, `reports/bench_sample.md`) and the solver checks use
the same decks, so they compare like with like.

## Chunked decks give the same numbers as one point per deck

`tests/test_core_ngspice.py::test_chunked_loop_equals_one_point_per_deck` runs three
points of a nand2_1 arc in one deck and in three decks and requires every quantity to
agree to 1e-6 relative; the throughput benchmark below found a largest relative
difference of 0 over 714 points.

## Throughput

`python3 benchmarks/throughput.py --jobs 8` (inv_1, nand2_1, xor2_1: every timing and
passive transition on the kit grid, 714 points, 8 workers):

| way | time | points/s |
|---|---|---|
| one ngspice process per point | 31.3 s | 22.8 |
| one process per chunk of a transition (23 points per deck) | 26.1 s | 27.3 |

Ratio 1.20× (1.22× with 4 workers on a shared machine). The decks' own work (a
coarse and a fine transient per point, the settle search, the 10 ps step cap) now
dominates the model-library parse that chunking saves, so the gain is smaller than
for single-pass one-point decks; the chunk size is chosen so that every worker gets
about four decks (`characterize.run.chunk_size`), slowest first. Both ways give
identical numbers (largest relative difference 0 over the 714 points).

## Run times (8 workers)

| run | time |
|---|---|
| `make` at tt: nine cells on the refined grid (1.56 x the kit's points), timing + power + leakage + passive, then max_capacitance and em tables, Liberty, checks | 194 s (characterisation 144 s) |
| ss corner, refined grid | 186 s |
| ff corner, refined grid | 113 s |
| the regression bench, baseline and 11 change sets on the kit grid, with max_capacitance root finding on every configuration (8 workers) | 45 min |

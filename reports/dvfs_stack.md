# Reduced-supply (DVFS) corner and stack sizing factors

Produced by `python -m peakcurrent.stack all --jobs 2` from this checkout's own ngspice runs (kit models where they lie, PDK=ihp-sg13g2, the kit's .spiceinit beside every deck, single-threaded ngspice). Compared only with the reference paper's 7 nm FinFET values (its section III.A).

## Threshold voltage and supply choice

Measured on sg13g2_inv_1's own devices (nmos W = 0.74 µm, pmos W = 1.12 µm, L = 0.13 µm), source and bulk at 0 V, 25 °C, DC sweep of |Vgs| in 5 mV steps. Primary value: constant current, |Id| = 100 nA × W/L at |Vds| = 50 mV. Cross-checks: the same criterion at |Vds| = 1.2 V, and the maximum-gm linear extrapolation at |Vds| = 50 mV (minus |Vds|/2).

| corner | device | Vth, const. current, 50 mV | Vth, const. current, 1.2 V | Vth, max-gm, 50 mV | DIBL (mV/V) |
|---|---|---|---|---|---|
| mos_tt | nmos | 0.456 V | 0.384 V | 0.553 V | 63 |
| mos_tt | pmos | 0.450 V | 0.383 V | 0.469 V | 59 |
| mos_ss | nmos | 0.519 V | 0.452 V | 0.611 V | 58 |
| mos_ss | pmos | 0.526 V | 0.459 V | 0.534 V | 58 |
| mos_ff | nmos | 0.394 V | 0.322 V | 0.483 V | 63 |
| mos_ff | pmos | 0.379 V | 0.312 V | 0.419 V | 59 |

Rule: the near-threshold supply is the larger tt threshold, max(0.456, 0.450) V, rounded up to the next 50 mV: **V_NT = 0.50 V**, so both devices work at (just above) threshold. The reduced super-threshold supply keeps the paper's ratio of its two DVFS supplies (0.45 V / 0.30 V = 1.5), rounded up to 50 mV: **V_R = 0.75 V** (overdrive 0.29 V). Nominal is the kit's 1.2 V.

**Extrapolation.** The kit states no minimum supply for its models, and its lowest characterised library is 1.08 V (slow corner). Every supply below that, here 0.75 V and 0.50 V and the sweep points below 1.08 V, is an extrapolation of the model card, not a validated operating point. The same statement is in the header comment of the written Liberty file.

## Reduced-supply corner

- `peakcurrent_sg13g2_tt_reduced_0p75V_25C` (9 cells: inv_1, nand2_1, nor3_1, a21oi_1, o21ai_1, xor2_1, mux2_1, ebufn_2, buf_8), mos_tt / res_typ, 25 °C, 0.75 V → `build/lib/tt_reduced/peakcurrent_sg13g2_tt_reduced_0p75V_25C.lib`.
- Grids: the kit's per-cell index_2 loads; index_1 slews are the kit's × 4 (up to 10 ns; the cells are about 4× slower than at 1.2 V, from the inverter drive currents), and max_transition is that largest slew.
- Checks: structure and OpenSTA clean on 9 per-cell files and the merged library; Yosys maps the small design.
- Run time: characterisation 4.8 min, whole command 4.9 min, with 4 ngspice processes.

### The NumPy solver at the reduced supply

The solver (Release 2) with its own device tables swept at 0.75 V (mos_tt, 25 °C), against converged ngspice (reltol 1e-05, 400 steps per edge) at 144 seeded off-grid (slew, load) points of the stretched grid, every timed transition of 6 cells; the same procedure and bound (5 %; energies 5 % of the gross supply energy) as `reports/solver.md`. Worst |error|:

| cell | points | delay | slew | I_DD peak | I_DD RMS | I_out peak | I_out RMS |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 8 | 0.17 % | 0.39 % | 0.81 % | 0.79 % | 0.20 % | 0.48 % |
| sg13g2_nand2_1 | 16 | 0.17 % | 0.42 % | 0.60 % | 0.61 % | 0.31 % | 0.74 % |
| sg13g2_nor3_1 | 24 | 0.39 % | 0.73 % | 0.61 % | 0.93 % | 0.57 % | 0.75 % |
| sg13g2_xor2_1 | 32 | 0.28 % | 0.62 % | 0.61 % | 0.30 % | 0.56 % | 0.31 % |
| sg13g2_ebufn_2 | 56 | 1.79 % | 1.79 % | 0.34 % | 0.27 % | 0.25 % | 0.08 % |
| sg13g2_buf_8 | 8 | 0.06 % | 0.73 % | 0.66 % | 0.54 % | 0.27 % | 0.11 % |
| **all** | 144 | 1.79 % | 1.79 % | 0.81 % | 0.93 % | 0.57 % | 0.75 % |

Every value is within the bound.

## Stack sizing factors

ρ is the width ratio by which each device of an m-high series stack (the cell's own L and diffusion extent; widths ρ × the inverter device's W) must be widened so the stack drives the same current as sg13g2_inv_1's device of the same polarity, both at |Vgs| = |Vds| = Vdd (every gate on, the whole supply across the stack, bulks at their rails). Solved with scipy's brentq on ngspice operating points (|Δρ| < 1e-6). ρ_delay is the cross-check: the inverter is first balanced into a 10 fF load (its opposite device widened until the 50 % fall and rise delays are equal, input ramp C·Vdd/I_ref), its reference device is replaced by the stack (all stack gates on one input), and ρ_delay is the width ratio that makes fall and rise equal again. ρ without body is the stack with each bulk tied to its own source.

tt, 25 °C. Paper: 7 nm FinFET, near-threshold (0.30 V).

| factor | cell (m) | paper | ρ 1.20 V | ρ 0.75 V | ρ 0.50 V | ρ_delay 1.20 / 0.75 / 0.50 V | ρ without body, 1.20 / 0.50 V | kit cell drive / inverter, 1.20 V |
|---|---|---|---|---|---|---|---|---|
| rho_N,2 | nand2_1 (2) | 3.25 | 1.78 | 1.93 | 2.14 | 1.86 / 2.03 / 2.22 | 1.71 / 2.08 | 0.53 |
| rho_P,2 | nor2_1 (2) | 3 | 2.19 | 2.26 | 2.39 | 2.16 / 2.27 / 2.41 | 2.07 / 2.26 | 0.46 |
| rho_N,3 | nand3_1 (3) | 6 | 2.52 | 2.78 | 3.14 | 2.77 / 3.19 / 3.60 | 2.38 / 3.00 | 0.36 |
| rho_P,3 | nor3_1 (3) | 5 | 3.40 | 3.56 | 3.81 | 3.29 / 3.58 / 3.98 | 3.13 / 3.52 | 0.30 |

Other MOS corners (25 °C, so only the process moves): ρ at nominal / reduced / near-threshold.

| factor | mos_ff | mos_ss |
|---|---|---|
| rho_N,2 | 1.87 / 1.97 / 2.07 | 1.69 / 1.90 / 2.21 |
| rho_P,2 | 2.17 / 2.23 / 2.33 | 2.21 / 2.32 / 2.48 |
| rho_N,3 | 2.69 / 2.85 / 3.04 | 2.35 / 2.72 / 3.19 |
| rho_P,3 | 3.37 / 3.49 / 3.69 | 3.44 / 3.69 / 3.99 |

Supply sweep at tt (ρ only): where the factors peak.

| factor | 1.20 V | 1.00 V | 0.75 V | 0.60 V | 0.50 V | 0.40 V | 0.30 V |
|---|---|---|---|---|---|---|---|
| rho_N,2 | 1.78 | 1.86 | 1.93 | 1.99 | 2.14 | 2.32 | 2.20 |
| rho_P,2 | 2.19 | 2.21 | 2.26 | 2.32 | 2.39 | 2.37 | 2.30 |
| rho_N,3 | 2.52 | 2.65 | 2.78 | 2.89 | 3.14 | 3.38 | 3.15 |
| rho_P,3 | 3.40 | 3.46 | 3.56 | 3.69 | 3.81 | 3.77 | 3.63 |

## Why the factors differ from the paper's

- **Short channel at nominal supply.** For a long-channel (square-law) device a stack of m equal devices without body effect is one device of length m·L, so ρ = m exactly. At 1.2 V the nmos stacks need less: ρ_N,2 without body effect is 1.71 < 2. The single 130 nm device at |Vds| = 1.2 V gains little current from its drain voltage beyond saturation (velocity saturation of the electrons), while in the stack the lower device carries the same current in its linear region at only 0.19 V. The pmos stack, whose holes saturate at a higher field, stays at 2.07 ≈ 2. Both rise towards and past m as the supply falls (sweep table), as the field and with it velocity saturation fall. The paper's values are for near threshold, where this effect plays no part.
- **Body effect.** The planar bulk devices carry their well at the rail, so every device above the rail device sees a reverse source-bulk bias equal to the internal node's voltage. Removing it (bulk tied to source) lowers ρ by 0.06–0.29 (3–8 %), most for the three-high pmos stack. A FinFET on its own fin has no body effect, so this term pushes the planar factors *up*; it does not explain why they come out *below* the paper's.
- **Near threshold.** At 0.50 V: rho_N,2 2.14 vs 3.25, rho_P,2 2.39 vs 3, rho_N,3 3.14 vs 6, rho_P,3 3.81 vs 5. All exceed m even without body effect (2.08, 2.26, 3.00, 3.52), as the paper's do: with the current exponential in gate drive, the upper devices lose gate drive to the internal node's rise (ρ_N,2: 47 mV) and the stack's devices each see a small |Vds|, so they lose the DIBL (measured 58–63 mV/V) and the (1 - exp(-Vds/vT)) share that the single device at the full supply keeps. The excess over m is however only 1.05–1.27× m here against 1.50–2.00× m in the paper.
- **Not a matter of supply choice.** Over the tt sweep from 1.2 V down to 0.30 V (deep subthreshold) the factors peak at rho_N,2 2.32 at 0.40 V; rho_P,2 2.39 at 0.50 V; rho_N,3 3.38 at 0.40 V; rho_P,3 3.81 at 0.50 V, and are lower again at the bottom of the sweep. No supply of this process reaches the paper's values, and the body effect acts the other way, so the gap is neither the supply choice nor the missing body terminal: it lies in the FinFET devices' own current-voltage dependence (the paper's equation (1) with its fitted λ, a and slope factor), which is not available here to measure.
- **Cross-check.** The delay balance gives ρ_delay within -3 to +15 % of the current criterion (largest: rho_N,3 at 0.50 V, 3.60 vs 3.14). The delay also has to move the stack's internal-node charge and the widened devices' own diffusion capacitance, and the input ramp overlaps the edge, none of which the |Vgs| = |Vds| = Vdd current criterion sees; the ordering of the factors and their growth towards low supply are the same by both criteria.
- **The kit's own sizing.** The kit's cells do not widen their stacks (each stack device has 1.00, 1.00, 1.00, 1.00 × the inverter's width): at nominal supply the cells' stacks deliver rho_N,2 0.53, rho_P,2 0.46, rho_N,3 0.36, rho_P,3 0.30 of the inverter's current, so their stacked edges are slower than sg13g2_inv_1's; this is a finding about the kit, not a failure.

Study run time: 1.2 min.


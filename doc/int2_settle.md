# Second integrator settling

The `int2_settle` bench measures how completely the second integrator moves its charge in one φ2,
with OTA2 at its own bias, as `int1_settle` does for the first integrator. Its figure `error_pct`
is held by the project row `int2_settling`.

## Bench

- The circuit is `integrator2` as the top level instantiates it: OTA2 fed from the OTA2 output of
  `cgm_bias` (2.5 uA), Cs2, Cd2 and Ci2 of 7, 3 and 20 cap_cmim units of 40 fF a side, the real
  `clock_gen` and `dac_drive`, and the `comparator` on I2, strobed by φ1, as its load. Clock lines,
  reference lines and the I2 outputs carry the estimated wire loads of the top level.
- I1 comes from two sources at 0.5 V ± I1/2 through 1 kΩ a side and changes 10 ns into the φ2
  before the clock that samples it. The bit drives `dac_drive` and changes 10 ns into φ1.
- One clock changes I2 by 0.5·I1 less 0.15 of the reference difference (0.6 V) by the bit. With I1
  at its swing of ±0.28 V (±0.14 V a side) and the bit at either sign, the steps are:

| Step | I1 (V) | q | I2 change (V) |
|---|---|---|---|
| 1 | +0.28 | 0 | +0.23 |
| 2 | -0.28 | 1 | -0.23 |
| 3 | +0.28 | 1 | +0.05 |
| 4 | -0.28 | 0 | -0.05 |

- The deck runs three times. A light first run of 4 warm-up clocks at four times the clock rate
  finds the levels of the control net, the output common mode, I2 and the summing nodes. The
  measured runs start there, one at the clock rate and one with the measured clocks eight times
  slower and 7 ns later. The first of two neutral clocks sets I2 to -0.115 V, so that I2 swings
  between -0.115 and +0.115 V over the steps.
- I2 is read 0.5 ns before φ2 falls through 90% of the supply. `error_pct` is the worst over the
  four steps of the difference between the two runs' change of I2, in percent of the step's ideal
  change. The bench also prints the worst of the large and of the small steps and `window_ns`, the
  length of φ2 at half supply.
- The deck fails when I2 is more than 30 mV off its preset before the first step, when the output
  common mode or the summing nodes are more than 30 mV off 0.5 V or VREFN at any sample, when the
  slow run's charge is more than 5% off the ideal, or when an edge is not found.

## Limit

A settling error of the second integrator reaches the input through the gain of the first. An
error E added to the change of I2 each clock appears at the input as E·|1 - z⁻¹| / (a1·c2), with
a1 = 0.15 and c2 = 0.5, while the same error at I1 appears as E / a1. At the 20 kHz band edge
|1 - z⁻¹| is 0.0245, so an error at I2 counts 1/20 of the same error at I1, and less further into
the band.

- The specification's 0.1% on the first integrator's largest step of 0.18 V allows 0.18 mV at I1.
- 1% of the second integrator's largest step of 0.23 V is 2.3 mV, which counts as 0.11 mV at I1.

We therefore hold `error_pct` to 1%.

## Results

Extracted first OTA for OTA2 (capacitance only, parallel fingers merged), the other blocks as
schematics, nominal devices.

| Figure | Limit | slow_cold | typical | fast_hot |
|---|---|---|---|---|
| error_pct, worst step (%) | ≤ 1 | 0.0067 | 0.0067 | 0.013 |
| worst of the 0.23 V steps (%) | | 0.0050 | 0.0067 | 0.013 |
| worst of the 0.05 V steps (%) | | 0.0067 | 0.0037 | 0.0078 |
| φ2 window (ns) | | 94.7 | 95.4 | 95.8 |
| I2 before the first step (V) | -0.115 | -0.1150 | -0.1151 | -0.1145 |
| output common mode, worst off 0.5 V (mV) | | 6.7 | 12.1 | 9.0 |
| summing nodes, worst off VREFN (mV) | | 2.5 | 4.9 | 5.7 |

The figures are `signoff sim signoff/chudsm.toml int2_settle --corner typical,slow_cold,fast_hot
--samples 0 -j 1 --out build/int2_final` on commit 567fa31. OTA2 settles to the simulator's
resolution at every corner, and the figure is that resolution, about 1/75 of the limit.

## Deck settings

The measured runs take trapezoidal integration at reltol 3e-4, with steps of up to 2 ns at the
clock rate and 10 ns in the slow run. A copy of the deck with gear integration at reltol 1e-5,
vntol 1e-7 and steps of up to 0.1 ns in both measured runs, run outside the project's benches,
read:

| Deck | slow_cold | typical | fast_hot | Time points and Newton iterations at typical |
|---|---|---|---|---|
| the bench (%) | 0.0067 | 0.0067 | 0.013 | 7,500 and 29,700 |
| tighter copy (%) | 0.0030 | 0.0030 | 0.0008 | 103,000 and 240,000 |

The figure moves by at most 0.012 points, 1/80 of the limit. Other settings that we ran:

- Trapezoidal at reltol 1e-4, on the same start, read within 0.0016 points of the tighter copy at
  the three corners, at about 38,000 Newton iterations and 40 s a corner. Trapezoidal at reltol
  1e-3 read 0.038% at slow_cold.
- At reltol 1e-4, 8 warm-up clocks in the first run in place of 4 moved the figure by at most
  0.0034 points at the three corners.
- At reltol 1e-4 and on 8 warm-up clocks, the slow copy four times slower in place of eight moved
  the figure by 0.0007 points at typical and saved 3% of the slow run's iterations, because the
  clock edges and not the long phases take most of the points.
- On a first cut with 32 warm-up clocks, gear at reltol 1e-5 with the slow run's steps raised from
  0.1 ns to 1 ns read 0.027% at typical, where 0.1 ns read 0.0031%. The slow run's long phases
  need trapezoidal integration more than short steps.

The bench takes 23 to 34 s a corner on the shared machine (`int2_final` above, and the runs of
the run-cost note).

## Sensitivity

In a copy of the deck with OTA2's bias pin fed by an ideal 1 uA sink in place of the 2.5 uA of
`cgm_bias` (typical, run outside the project's benches), `error_pct` read 0.49%, with 0.16% on the
0.23 V steps. The 0.05 V step that follows the -0.23 V step reads worst. It takes back about two
thirds of the error of the step before (243 uV against 376 uV, of opposite sign), and the same
microvolts weigh 4.6 times more against the smaller step. The bench thus sees a second
integrator that does not settle.

## Not run

- The bench was not run at the crossings of the specification's ranges, under mismatch, or on the
  OTA schematic.
- I1 comes from sources, so the first integrator's own kick on I1 as Cs2 and Cd2 sample it is not
  part of this bench. The `modulator` bench has both integrators.
- No planted fault targets `int2_settling`.

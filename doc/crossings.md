# Crossings of the corners

The three locked corners pair the slow process with low supply and cold, and the fast process with high supply and hot, with the passives following the transistors. We ran each block's shortest bench once at the crossings that the specification's ranges allow beyond those three, to find any block that works only where process, supply and temperature move together. The references and the input common mode stay at VREFP 0.8 V, VREFN 0.2 V and 0.5 V, and the clock at 5.12 MHz, as in the locked corners.

| Corner | Process | Supply | Temperature | res, cap and hbt |
|---|---|---|---|---|
| slow_hot_low | ss | 1.08 V | 125 C | wcs |
| fast_hot_low | ff | 1.08 V | 125 C | bcs |
| fast_cold_high | ff | 1.32 V | -40 C | bcs |
| slow_cold_high | ss | 1.32 V | -40 C | wcs |
| slow_cold_fast_passives | ss | 1.08 V | -40 C | bcs |
| fast_hot_slow_passives | ff | 1.32 V | 125 C | wcs |

The corners are defined in `crossings/chudsm_crossings.toml`, which includes the sign-off configuration and adds only these six corners, so the benches and rows are the signed-off ones.

| Block | Bench |
|---|---|
| cgm_bias | `startup`, `gm_drift` |
| ota | `ota_ac` |
| both OTAs in their integrator loops | `ota_loop` |
| first integrator | `int1_settle` |
| comparator and dac_drive | `comparator` |
| clock_gen | `clock_gen` |
| second integrator | `step` |
| whole modulator | `modulator` |

## Results

Every figure is from the schematic with estimated wire loads, nominal devices (no mismatch), in the single run of `make crossings` described under Run. A dash marks a run that gave no value, and the reason is under Misses.

| Figure | Bench | Limit | slow_hot_low | fast_hot_low | fast_cold_high | slow_cold_high | slow_cold_fast_passives | fast_hot_slow_passives |
|---|---|---|---|---|---|---|---|---|
| bias error 5 us after 1.08 V (%) | `startup` | ≤ 1 | 0.00002 | 0.00032 | 0.00006 | 0 | 0.00001 | 0.00001 |
| start-up current against the core (%) | `startup` | ≤ 1 | 0.0000 | 0.0004 | 0.0000 | 0.0000 | 0.0000 | 0.0011 |
| bias current at the OTA1 output (uA) | `startup` | | 9.24 | 12.47 | 7.06 | 5.41 | 6.92 | 9.80 |
| input-pair gm drift over temperature and supply (%) | `gm_drift` | ≤ 15 | 2.86 | 4.32 | 4.32 | 2.86 | 2.55 | 4.03 |
| OTA DC gain (dB) | `ota_ac` | ≥ 50 | 65.9 | 61.3 | 72.9 | 73.9 | 70.5 | 62.1 |
| OTA gain at ±0.14 V a side (dB) | `ota_ac` | ≥ 50 | 56.6 | 50.8 | 72.6 | 73.6 | 69.6 | 57.6 |
| differential phase margin, worst OTA and phase (deg) | `ota_loop` | ≥ 60 | 71.8 | 69.5 | - | 70.1 | 69.8 | 71.2 |
| common-mode phase margin, worst OTA and phase (deg) | `ota_loop` | ≥ 45 | 63.9 | 66.5 | - | 62.1 | 67.0 | 62.5 |
| first-integrator settling error (%) | `int1_settle` | ≤ 0.1 | 0.0047 | - | 0.068 | 0.094 | 0.0026 | 0.0065 |
| first-integrator charge nonlinearity (%) | `int1_settle` | ≤ 0.1 | 0.010 | - | 0.074 | **0.142** | 0.013 | 0.062 |
| comparator resolve time for 1 mV (ns) | `comparator` | ≤ 20 | 1.02 | 0.63 | 0.43 | 0.73 | 1.13 | 0.47 |
| clock clear gap (ns) | `clock_gen` | ≥ 0.3 | 1.03 | 0.76 | 0.40 | 0.52 | 0.82 | 0.60 |
| clock edges into 0.5 pF (ns) | `clock_gen` | ≤ 1.5 | 1.31 | 0.98 | 0.59 | 0.76 | 1.21 | 0.81 |
| second-stage summing common mode off VREFN (V) | `step` | ≤ 0.05 | 0.0053 | 0.0017 | 0.0189 | 0.0146 | 0.0088 | 0.0118 |
| peak I1 after a step to 0.7 of full scale (V, differential) | `step` | | 0.25 | 0.28 | 0.28 | 0.25 | 0.24 | 0.22 |
| peak I2 after a step to 0.7 of full scale (V, differential) | `step` | | 0.19 | 0.25 | 0.25 | 0.19 | 0.15 | 0.15 |
| bit density at 0.25 of full scale | `modulator` | 0.605 to 0.645 | 0.620 | 0.630 | 0.620 | 0.625 | 0.625 | 0.625 |
| supply current (uA) | `modulator` | ≤ 400 at typical | 366 | 503 | 296 | 226 | 278 | 410 |
| RMS of I1 at the end of φ1 (mV, differential) | `modulator` | | 75.8 | 75.7 | 77.4 | 75.5 | 76.4 | 76.2 |

Notes on the table:

- `gm_drift` sweeps temperature and supply inside the deck, so only the process and the passives differ between its runs. slow_hot_low and slow_cold_high give the same figure, as do fast_hot_low and fast_cold_high.
- The supply-current row of the specification holds at typical only. The 503 uA at fast_hot_low and 410 uA at fast_hot_slow_passives are not a miss of the specification, although `signoff sim` prints the row as missed because it judges every row at the corners that it is given. The constant-gm bias raises every current when hot, as the datasheet notes for fast_hot.
- The row on the OTA gain at ±0.14 V a side was added to the configuration after the run had read it, so the run's summary does not judge it. We compared the figures with its limit by hand. Its least margin in the whole run is 0.8 dB, at fast_hot_low.
- The model's agreement row gives no value at any corner, because the model is not built yet.

## Misses

The modulator works at every crossing, with its density within 0.005 of the ideal 0.625. Three bench results miss or give no value. In each case the short look below finds the cause in the bench and not in the circuit. No circuit or bench was changed, and the figures in the table stand as run.

- **`int1_settle` at slow_cold_high: charge nonlinearity 0.142%, over the 0.1% of the project's row.** The settling error there reads 0.094% against the specification's 0.1%, and 0.068% at fast_cold_high. The deck samples I1 where φ2 has fallen to 90% of the supply. At 1.32 V and -40 C that edge falls at 8 V/ns, and charge injection from the summing switches already moves I1 at that instant, by 11.6 mV/ns at slow_cold_high and 8.8 mV/ns at fast_cold_high. The sign follows the bit, because the input plates sit at VREFP on one side and VREFN on the other. At 1.08 V the same slope is 1.04 mV/ns. A few picoseconds of difference between the time steps of the clock-rate and the slow run then give tens of microvolts, up to 0.1% of the 90 mV step. Resampled 0.5 ns before that instant, on the same waveforms, the figures are 0.032% nonlinearity and 0.0003% settling error at slow_cold_high, and 0.026% and 0.0001% at fast_cold_high. At slow_cold_high I1 is flat to within a microvolt over the last 5 ns of φ2 before that instant. A sample taken before the φ2 edge starts would remove the effect from both figures.
- **`int1_settle` at fast_hot_low: no value.** The deck's own check stopped it, because the summing nodes were 32 mV below VREFN at the first measured sample. The deck starts the CMFB control net at a straight-line fit against the supply, made on the three locked corners. At fast_hot_low that start is 0.573 V, while the amplifier settles at 0.701 V (the level that `ota_ac` finds there). The summing nodes return to VREFN only through Cs1, by about 13% a clock, so they were still moving towards VREFN over the measured clocks (168 mV to 185 mV). With the start set to 0.701 V in a copy of the deck, the summing nodes stay within 0.7 mV of VREFN, the check passes, and the figures are 0.0091% settling error and 0.025% nonlinearity. The same fit is 0.105 V too high at slow_cold_high, where the output common mode started 22 mV low. Setting that start right did not change the nonlinearity miss above (0.146%).
- **`ota_loop` at fast_cold_high: no value.** Every operating point of phase 2 failed to converge by gmin and source stepping, and ngspice fell back to its transient operating point. In that fallback the pulse sources stood at their levels at time zero and not at the DC values that the deck sets, so the circuit was solved with φ1 and φ2 both low and every switch open. The printed state shows φ2 at 0 V after the deck set it to 1.32 V, and the amplifier inputs at 0.39 V in place of 0.20 V in the first solution. The phase-2 figures (57.4 degrees and no common-mode crossing) come from that state. The deck's worst-case line then printed a common-mode margin of 64.0 degrees, because it skips an empty value, and signoff voided the run on the deck's error lines. With `.options rshunt=1e12` added to a copy of the deck, which gives the floating plates a 1 TΩ path as the settling deck already has, every phase-2 operating point converges. The margins are then 79.5 and 74.0 degrees differential and 84.6 and 71.9 degrees common mode in phase 2, and the worst over both phases is 68.5 and 64.0 degrees. The phase-1 figures are the same with and without the shunts. At typical the same copy gives 70.1 and 63.9 degrees, the figures that the note "Loop bench found a second operating point at typical" gives for the sign-off deck.

The fallback at fast_cold_high is a case of the loop bench's second operating point, which the deck's comments describe at typical. At slow_cold_high the first operating point of phase 2, which only trims the hold sources, came from the fallback too, and the trimmed one converged.

The resampled figures and the rerun margins are from single runs of ngspice on copies of the run's decks, each with the one change named, on the schematic. They are not results of the sign-off benches.

## Mends

We mended the three cases in the benches and kept each as a row of `signoff/chudsm.toml` at its crossing, written as a locked corner with the supply or temperature moved (`at`), so CI runs them.

| Case | Mend | Row | Figure after the mend |
|---|---|---|---|
| `int1_settle` at slow_cold_high | I1 is sampled 0.5 ns before φ2 falls through 90% | `int1_charge_linearity_slow_cold_high` (slow_cold at 1.32 V) | 0.029% nonlinearity, 0.0016% settling error |
| `int1_settle` at fast_hot_low | the warm-up runs 16 clocks at four times the clock rate in place of 8 | `int1_settling_fast_hot_low` (fast_hot at 1.08 V) | 0.00036% settling error, 0.010% nonlinearity |
| `ota_loop` at fast_cold_high | the input holds are 1 Mohm in place of 100 Mohm, which gives phase 2 one operating point | `ota_loop_pm_fast_cold_high` and `cmfb_loop_pm_fast_cold_high` (fast_hot at -40 C) | 64.3 degrees differential, 70.7 degrees common mode |

These figures are from `signoff sim crossings/chudsm_crossings.toml int1_settle --corner fast_hot_low,slow_cold_high,typical` and `signoff sim crossings/chudsm_crossings.toml ota_loop --corner fast_cold_high`, with the first OTA extracted from its layout (capacitance only, parallel fingers merged) and the other blocks as schematics. In the same run `int1_settle` at typical gave 0.00018% settling error and 0.013% nonlinearity, so most of the earlier settling figure at every corner was the edge effect of the first case. The other benches of the table were not run again after the mends.

## Run

`make crossings`, which is `signoff sim crossings/chudsm_crossings.toml startup gm_drift ota_ac ota_loop int1_settle comparator clock_gen step modulator --corner slow_hot_low,fast_hot_low,fast_cold_high,slow_cold_high,slow_cold_fast_passives,fast_hot_slow_passives --samples 0 -j 4 --out build/crossings`, run once on commit 7e44875. The circuits are unchanged up to f2cf6c4, and the benches differ there only in comments. The 54 runs took 35 minutes on a machine shared with other work, and each modulator run took 8 to 13 minutes. The command ended with status 1, because rows were missed or gave no value.

The OTA changed after this run: its CMFB-controlled sources went from L of 0.5 um to 1 um (note on the SNDR at fast_hot). We did not repeat the whole crossing run after that change. The four rows that keep crossings in `signoff/chudsm.toml` ran in CI on the changed OTA, and the settling bench's warm-up was lengthened for one of them (ff, 1.08 V, 125 C).

## Newton iterates of the modulator deck

When the modulator deck's breakpoint marks gave way to the step guard (note on the modulator's
time-step stops), we ran the `modulator` bench again at the six crossings, to show that no Newton
iteration puts a transistor terminal beyond 3 V there, as the rows `newton_iterate_peak` and
`newton_iterate_peak_mismatch` show at the three locked corners in every sign-off.

| Crossing | Density | Points per clock | Largest Newton iterate (V) | Run time (s) |
|---|---|---|---|---|
| slow_hot_low | 0.625 | 449 | 1.27 | 385 |
| fast_hot_low | 0.625 | 359 | 1.34 | 327 |
| fast_cold_high | 0.625 | 341 | 2.82 | 367 |
| slow_cold_high | 0.625 | 394 | 2.43 | 447 |
| slow_cold_fast_passives | 0.625 | 377 | 1.37 | 489 |
| fast_hot_slow_passives | 0.625 | 403 | 2.16 | 450 |

No iteration went beyond 3 V. fast_cold_high comes closest, in the clock generator, and an earlier
guard without the watched gates let it reach 3.9 V there (note on the modulator's time-step stops).
The run was `signoff sim crossings/chudsm_crossings.toml modulator --corner slow_hot_low,fast_hot_low,fast_cold_high,slow_cold_high,slow_cold_fast_passives,fast_hot_slow_passives --samples 0 -j 2`
on commit b5dcb43 (extracted OTA, the other blocks as schematics, nominal devices), next to other
simulations on the same machine.

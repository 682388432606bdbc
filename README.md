# chudsm

chudsm is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator on
IHP SG13G2 1.2 V devices. It converts a 20 kHz band at an oversampling ratio of 128 from a 5.12 MHz
clock, with a full scale of ±0.6 V differential set by the bench-supplied references (VREFP 0.8 V,
VREFN 0.2 V). It is meant as IP for an industrial sensor-interface chip, working from -40 to 125 C
on 1.08 to 1.32 V. Both integrators use a pMOS-input folded-cascode OTA biased by a self-biased
constant-gm reference with start-up, so that the input-pair gm, and with it the settling, stays
steady over temperature and supply. The OTA's nMOS cascodes are gain-boosted, so that it keeps its
gain with its outputs at the swing at 125 C, and its sinks carry 1.1 times the tail, so that a fully
steered input pair leaves both cascodes on.

Every block is transistors in hand-written SPICE on the kit's devices. The first OTA with its CMFB
is drawn by a klayout.db script, and every bench simulates its extracted netlist. A Python model of
the loop (`model/`), whose parameters are simulated at each corner in the same run, gives the peak
SNDR and is checked against the transistor modulator. The whole-modulator deck caps its time step
with a Verilog-A step guard where the circuit switches, and a preloaded library records the largest
terminal voltage of every Newton iteration, because the kit's PSP model has no voltage limiting.

## Block diagram

```
              Cs1 1.5 pF         Ci1 10 pF         Cs2 0.28 pF, Cd2 0.12 pF   Ci2 0.8 pF
 inp/inn ──►[sample, φ1d]──►(integrator1)──► I1 ──►[sample, φ1d]──►(integrator2)──► I2
              ▲                     ▲                  ▲                          ▲        │
              │ Cs1 to VREFP/VREFN  │ bias             │ Cd2 to VREFP/VREFN, φ2d  │ bias   ▼
         [dac_drive]◄──── q ────────┼──────────────────┴──────────────────────────┼── [comparator]◄─ φ1
                                    │                                             │        │
                               [cgm_bias]─────────────────────────────────────────┘        └──► bit
   clk ──►[clock_gen]──► φ1 φ1d φ2 φ2d and complements to every switch
```

The loop is the cascade-of-integrators form with two delaying integrators, with the states scaled to
I1 = 0.15·x1 and I2 = 0.075·x2 so that each OTA swings about ±0.14 V a side. The design is described
in the datasheet (`doc/datasheet.md`), and the plan's review in `doc/design_review.rst`.

## Results

Each figure below is the worst over the three corners (typical, slow_cold at ss, 1.08 V and
-40 C, fast_hot at ff, 1.32 V and 125 C), from the CI run of commit 76c658c (`.ci/run` on a fresh
clone). In `signoff/chudsm.toml` the first OTA is its extracted layout (capacitance only, parallel
fingers merged) in every bench, for OTA1 and OTA2 alike, and the other blocks are schematics with
estimated wire loads. The datasheet has the figures at each corner.

| Row | Limit | Worst | Bench |
|---|---|---|---|
| density_typical | 0.605 to 0.645 | 0.625 | `modulator` |
| density | 0.605 to 0.645 | 0.625 | `modulator` |
| density_mismatch (5 samples at each corner) | 0.605 to 0.645 | 0.62 to 0.625 | `modulator` |
| supply_current at typical | ≤ 400 uA | 366 uA | `modulator` |
| ota_gain | ≥ 50 dB | 68.1 dB | `ota_ac` |
| int1_settling | ≤ 0.1% | 0.008% | `int1_settle` |
| ota_loop_pm (both OTAs, both phases) | ≥ 60 deg | 65.7 deg | `ota_loop` |
| cmfb_loop_pm (both OTAs, both phases) | ≥ 45 deg | 73.1 deg | `ota_loop` |
| gm_drift | ≤ 15% | 5.0% | `gm_drift` |
| bias_startup | ≤ 1% | 0.0002% | `startup` |
| comparator_resolve | ≤ 20 ns | 1.13 ns | `comparator` |
| model_agreement | ≤ 10% | 0.30% at fast_hot | `modulator` |
| sndr (model, seeds 1 to 8) | ≥ 78 dB | 78.8 dB at fast_hot (80.4 dB typical, 81.5 dB slow_cold) | `model` |
| sndr_stretch (model) | ≥ 84 dB, stretch | 78.8 dB, missed at every corner | `model` |

The peak SNDR comes from the loop model with its parameters simulated at each corner (datasheet,
sections Model and Noise budget). At each amplitude the model averages the tone's and the in-band
noise power over seeds 1 to 8, and each run also prints the peak over seeds 9 to 16: 78.79, 80.39
and 81.32 dB at fast_hot, typical and slow_cold in the same run, within 0.17 dB of the first (note
on the model's seeds). A 4096-clock sine run of the first cut of the transistor modulator at
typical, on a deck whose error in I1 is under 1 uV a clock, fits its third harmonic at -89.3 dBc at
-6 dBFS and gives an SNDR estimate of 86.0 dB, against -89.9 dBc and 85.2 dB for the model without
noise on the same record (note on the sine run). A sine run of the OTA's second cut, a longer
record and a run at fast_hot stand in `signoff/pending`, with the missed stretch, the project's
80 dB margin at fast_hot and the boosters' bandwidth.

The drawn OTA alone (`signoff/ota.toml`, its extracted netlist with the bias pin fed at 7.5 uA) has
zero DRC errors in the kit's deck, matches its schematic in LVS, and gives 64.3 dB of DC gain at
fast_hot (73.5 dB at typical and 73.9 dB at slow_cold). It is 108.8 um by 239.1 um (25,999 um²).

The project's own rows, which the specification does not lock:

| Row | Limit | Worst | Bench |
|---|---|---|---|
| ota_gain_swing (outputs at 0.14 V a side) | ≥ 50 dB | 59.1 dB | `ota_ac` |
| ota_output_common_mode (CMFB held, distance from 0.5 V) | ≤ 10 mV | 6.5 mV | `ota_ac` |
| booster_bandwidth (booster crossing over the closed-loop bandwidth, phase 2) | ≥ 1 | 0.10, missed at every corner | `ota_loop` |
| booster_loop_pm | ≥ 45 deg | 70.8 deg | `ota_loop` |
| startup_injection | ≤ 1% | 0.0004% | `startup` |
| clock_clear_gap | ≥ 0.3 ns | 0.60 ns | `clock_gen` |
| clock_edges | ≤ 1.5 ns | 1.20 ns | `clock_gen` |
| int1_charge_linearity | ≤ 0.1% | 0.019% | `int1_settle` |
| int1_fold_high, int1_fold_low (fold nodes through the steps) | ≤ 0.34 V, ≥ 0.06 V | 0.312 V, 0.099 V | `int1_settle` |
| int1_booster_low (booster outputs through the steps) | ≥ 0.45 V | 0.493 V | `int1_settle` |
| int2_settling | ≤ 1% | 0.19% | `int2_settle` |
| newton_iterate_peak (every modulator run, nominal and 5 samples at each corner) | ≤ 3 V | 2.34 V | `modulator` |
| sndr_typical (model, target of the Cd2 fault) | ≥ 78 dB | 80.4 dB | `model` |
| sndr_margin (model) | ≥ 80 dB | 78.8 dB at fast_hot, missed there | `model` |
| stage2_summing_common_mode | ≤ 0.05 V | 0.0092 V | `step` |
| int1_settle_null (typical) | ≤ 0.01% | 0.00001% | `int1_settle_null` |
| int1_charge_linearity_slow_cold_high (ss, 1.32 V, -40 C) | ≤ 0.1% | 0.039% | `int1_settle` |
| int1_settling_fast_hot_low (ff, 1.08 V, 125 C) | ≤ 0.1% | 0.013% | `int1_settle` |
| ota_loop_pm_fast_cold_high (ff, 1.32 V, -40 C) | ≥ 60 deg | 64.0 deg | `ota_loop` |
| cmfb_loop_pm_fast_cold_high (ff, 1.32 V, -40 C) | ≥ 45 deg | 74.1 deg | `ota_loop` |
| layout rules of our own script (LU.b, wide-line spaces, port labels) | 0 | 0 | `layout_rules` (OTA layout) |

The last four rows before the layout rules keep cases of the crossing run (`make crossings`, note
on the crossings in `doc/`) at their crossings.

![I1 and the bit at typical](doc/modulator_typical.png)

The plot shows I1 and the bit over clocks 40 to 80 of the `modulator` run at typical, from the
schematic. The spikes on I1 are the kicks at the phase edges, and the dots are the values that the
second stage samples.

## Set-up

Two commands do all the set-up on a fresh machine. Each makes a Python environment in `build/venv`
with the packages in `requirements.txt` first.

| Command | What it does |
|---|---|
| `make modulator` | draws and extracts the first OTA, then runs the whole modulator once at typical (nominal devices) and prints density, supply current, I1 and its agreement with the model. It ends with status 0 when the run completes and non-zero when a simulation fails |
| `make test` | runs the tests of our own measurements, the model, the step guard, the Newton watch, the layout rule script and the netlist merge (`pytest`) |

The project needs these tools on the machine: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`,
OpenVAF (for the step guard), a C compiler (for the Newton watch), KLayout with its Python module,
Magic and Netgen (for signoff's LVS and extraction), GNU make, patch, Python 3.11 with venv, and
`signoff`, the sign-off command. `signoff run
signoff/chudsm.toml` (or `make signoff`) judges every row of the specification at every corner, and
`signoff run signoff/ota.toml` the drawn OTA alone. The last line of each is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

| Target | What it does |
|---|---|
| `make aids` | compiles the step guard (`build/step_guard.osdi`) and the Newton watch (`build/newton_watch.so`) |
| `make floor` | the modulator deck's numerical floor: the first integrator open loop on the ideal loop's input and bits, each deck setting against a converged reference, several hours on three cores (note on the deck's numerical floor) |
| `make layout` | runs `layout/ota.py`, which writes `build/layout/ota.gds` |
| `make extracted` | extracts the OTA with `signoff extract` and merges its parallel fingers for the modulator benches |
| `make layout-plot` | draws `doc/ota_layout.png` |
| `make transfer` | the DC transfer at seven inputs, at typical and slow_cold (note on the DC transfer) |
| `make crossings` | each block's shortest bench at the six crossings of the specification's ranges (note on the crossings) |
| `make model` | the loop model at the three corners, with its block simulations (`build/model`) |
| `make sine` | the transistor modulator with a -6 dBFS sine for 4196 clocks at typical, about 105 minutes on one core next to other simulations, and its spectrum and fitted harmonics against the model's (`doc/spectrum.png`, note on the sine run); it needs the `model` bench's run at typical in `build/model` |
| `make gm` | the input-pair gm over temperature and supply at the three corners |
| `make plots` | redraws the datasheet's plots from the runs of `make model`, `make transfer` and `make gm` |
| `make timing` | a 24-clock run for the run cost |
| `make switches` | switch on-resistance at slow_cold, not a row |
| `make step` | peaks of I1 and I2 and the second stage's summing common mode after an input step, at typical |

`build/venv/bin/python doc/plot_modulator.py TABLE PNG` draws the plot of the results from the
`modulator.table` of a modulator run.

CI (`.ci/run`) installs what is missing, builds the Python environment, the step guard and the
Newton watch, draws and extracts the OTA, runs `make test`, prints `signoff/pending`, runs `signoff
run` on each configuration in `signoff/` and prints the summed time of the benches. It passes on
SIGNOFF PASS or SIGNOFF OPEN, and the verdict stays SIGNOFF OPEN while `signoff/pending` has rows.
The run of commit 76c658c on a fresh clone with an empty HOME, with nothing else running on the 8
cores, took 28.3 minutes, with 181.6 core-minutes of benches and planted faults, ending SIGNOFF
OPEN for `chudsm` and SIGNOFF PASS for `ota`. The time is inside the aim of 30 minutes, and the
bench time is over the aim of 150 core-minutes and stands in the open items (the run-cost note has
the measurement).

## Layout of the repository

| Folder | Content |
|---|---|
| `circuits/` | one leaf block a file, then the integrators and the top level |
| `benches/` | ngspice decks, the modulator and floor command benches, the step guard (Verilog-A) and the Newton watch (C) |
| `model/` | the loop model, the block simulations that give its parameters, and the `model` command bench |
| `layout/` | the klayout.db script of the OTA, its plot, our own rule script and the netlist merge |
| `signoff/` | the two configurations, the copied locked limits and the list of open items |
| `crossings/` | the configuration of the crossing corners |
| `tests/` | tests of the modulator measurement, the model and its block simulations, the rule script and the netlist merge, with `cases/` and planted `faults/` |
| `doc/` | datasheet, design review, run cost with its summing script, switch results, DC transfer, crossings, sine run, the model's seeds with the script of each seed's peak, plots with their scripts, and one note for each design failure |

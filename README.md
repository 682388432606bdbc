# chudsm

chudsm is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator on
IHP SG13G2 1.2 V devices. It converts a 20 kHz band at an oversampling ratio of 128 from a 5.12 MHz
clock, with a full scale of ±0.6 V differential set by the bench-supplied references (VREFP 0.8 V,
VREFN 0.2 V). It is meant as IP for an industrial sensor-interface chip, working from -40 to 125 C
on 1.08 to 1.32 V. Both integrators use a pMOS-input folded-cascode OTA biased by a self-biased
constant-gm reference with start-up, so that the input-pair gm, and with it the settling, stays
steady over temperature and supply.

Every block is transistors in hand-written SPICE on the kit's devices. The layout of the first OTA
and the Python model of the loop are not built yet and stand in `signoff/pending`.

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
-40 C, fast_hot at ff, 1.32 V and 125 C), from the transistor schematic with estimated wire loads,
in runs of `signoff sim signoff/chudsm.toml BENCH --corner typical,slow_cold,fast_hot`. Nothing is
from an extracted layout yet. The datasheet has the figures at each corner.

| Row | Limit | Worst | Bench | From |
|---|---|---|---|---|
| density_typical | 0.605 to 0.645 | 0.625 | `modulator` | transistors |
| density | 0.605 to 0.645 | 0.625 | `modulator` | transistors |
| density_mismatch (5 samples a corner) | 0.605 to 0.645 | 0.62 to 0.63 | `modulator` | transistors |
| supply_current at typical | ≤ 400 uA | 283 uA | `modulator` | transistors |
| ota_gain | ≥ 50 dB | 53.2 dB | `ota_ac` | transistors, not yet extracted |
| int1_settling | ≤ 0.1% | 0.021% | `int1_settle` | transistors, not yet extracted |
| ota_loop_pm (both OTAs, both phases) | ≥ 60 deg | 71.5 deg | `ota_loop` | transistors |
| cmfb_loop_pm (both OTAs, both phases) | ≥ 45 deg | 72.8 deg | `ota_loop` | transistors |
| gm_drift | ≤ 15% | 4.3% | `gm_drift` | transistors |
| bias_startup | ≤ 1% | 0.0002% | `startup` | transistors |
| comparator_resolve | ≤ 20 ns | 1.13 ns | `comparator` | transistors |
| model_agreement | ≤ 10% | not built | `modulator` | model, pending |
| sndr | ≥ 78 dB | not built | | model, pending |
| sndr_stretch | ≥ 84 dB, stretch | not built | | model, pending |

The project's own rows, which the specification does not lock:

| Row | Limit | Worst | Bench |
|---|---|---|---|
| startup_injection | ≤ 1% | 0.0004% | `startup` |
| clock_clear_gap | ≥ 0.3 ns | 0.60 ns | `clock_gen` |
| clock_edges | ≤ 1.5 ns | 1.20 ns | `clock_gen` |
| int1_charge_linearity | ≤ 0.1% | 0.060% | `int1_settle` |
| stage2_summing_common_mode | ≤ 0.05 V | 0.014 V | `step` |
| int1_settle_null (typical) | ≤ 0.01% | 0.00001% | `int1_settle_null` |

![I1 and the bit at typical](doc/modulator_typical.png)

The plot shows I1 and the bit over clocks 40 to 80 of the `modulator` run at typical, from the
schematic. The spikes on I1 are the kicks at the phase edges, and the dots are the values that the
second stage samples.

## Set-up

Two commands do all the set-up on a fresh machine. Each makes a Python environment in `build/venv`
with the packages in `requirements.txt` first.

| Command | What it does |
|---|---|
| `make modulator` | runs the whole modulator at the typical corner, with its five mismatch samples, and prints density, supply current and I1 |
| `make test` | runs the tests of our own measurements (`pytest`) |

The project needs these tools on the machine: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`,
GNU make, patch, Python 3.11 with venv, and `signoff`, the sign-off command. `signoff run
signoff/chudsm.toml` (or `make signoff`) judges every row of the specification at every corner. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`.

Other targets record single runs: `make timing` (24-clock run cost), `make switches` (switch
on-resistance at slow_cold, not a row) and `make step` (peaks of I1 and I2 and the second stage's
summing common mode after an input step, at typical). `build/venv/bin/python doc/plot_modulator.py
TABLE PNG` draws the plot of the results from the `modulator.table` of a modulator run.

CI (`.ci/run`) installs what is missing, builds the Python environment, runs `make test`, prints
`signoff/pending` and runs `signoff run` on each configuration in `signoff/`. It passes on SIGNOFF
PASS or SIGNOFF OPEN, and the verdict stays SIGNOFF OPEN while `signoff/pending` has rows. A whole
run takes about 8 minutes on 8 cores (the run-cost note in `doc/` has the measurement).

## Layout of the repository

| Folder | Content |
|---|---|
| `circuits/` | one leaf block a file, then the integrators and the top level |
| `benches/` | ngspice decks, and the modulator command bench |
| `signoff/` | the configuration, the copied locked limits and the list of open items |
| `tests/` | tests of the modulator measurement, with `cases/` and planted `faults/` |
| `doc/` | datasheet, design review, run cost, switch results and one note for each design failure |

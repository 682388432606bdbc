# Seeds of the model's peak SNDR

The peak SNDR of the specification comes from the loop model (datasheet, section Model). Each seed of
the model draws the capacitor mismatch, the input noise and the second-stage noise, so the peak of
one seed is a noisy estimate. Before commit ccf1eb8 the `model` bench took seed 1 alone, and at
fast_hot its 78.7 dB stood 0.7 dB over the specification's 78 dB, less than the spread over seeds.
The bench now averages over eight seeds and shows the spread of that average in every run.

## Spread of one seed

`build/venv/bin/python doc/seed_spread.py build/model/spec/model/CORNER/parameters.json` sweeps the
bench's twelve amplitudes with each of seeds 1 to 10 alone and prints each seed's own peak (model,
with the parameters of the recorded run below, which are the same files as those of the run before
the change):

| Seed | slow_cold (dB) | typical (dB) | fast_hot (dB) |
|---|---|---|---|
| 1 | 81.62 | 80.37 | 78.70 |
| 2 | 81.36 | 80.59 | 78.94 |
| 3 | 81.16 | 80.07 | 78.09 |
| 4 | 81.26 | 80.63 | 78.61 |
| 5 | 81.31 | 80.31 | 78.42 |
| 6 | 82.60 | 80.25 | 78.79 |
| 7 | 81.53 | 80.55 | 78.30 |
| 8 | 81.55 | 80.16 | 77.70 |
| 9 | 82.03 | 80.86 | 79.15 |
| 10 | 81.31 | 80.24 | 78.34 |
| lowest to highest | 81.16 to 82.60 | 80.07 to 80.86 | 77.70 to 79.15 |
| median | 81.45 | 80.34 | 78.51 |
| standard deviation | 0.44 | 0.25 | 0.43 |

The peaks lie between -3.5 and -2 dBFS. At fast_hot one seed's peak spreads over 1.45 dB, twice the
0.7 dB by which seed 1, the figure of the locked row until now, stood over the specification's 78 dB.

## What the bench does now

- At each amplitude the bench averages the tone's power and the in-band noise power over seeds 1 to
  8, and the peak SNDR (`sndr_peak_db`) is the highest SNDR of those averages.
- It prints the same peak over seeds 9 to 16 (`sndr_peak_check_db`) and the difference of the two
  (`sndr_seed_spread_db`), so that every run shows the spread of its estimate.
- The noise budget's total in-band noise and its quantization noise and distortion are averaged over
  seeds 1 to 8 at the peak in the same way, the latter from seeds 1 to 8 run again with both noise
  sources off.
- The project's row `sndr_margin` asks 80 dB of the averaged peak at every corner, 2 dB over the
  specification's 78 dB.

The twelve amplitudes stay as they were. They step by 0.5 dB from -5 to -2 dBFS, where every peak of
the table above and below lies, and the lower ones draw the curve of the datasheet's plot.

All 288 records (12 amplitudes with 16 seeds, and with seeds 1 to 8 without noise) run as one batch
whose clock loop steps numpy arrays over every record with the equations of the single-record loop.
The tests hold the batch to the single-record loop bit for bit, on records with a finite gain table,
clipping, slewing, charge nonlinearity, comparator offset and hysteresis, mismatch and both noise
sources.

## Results

`make model` on commit 086cb92, three corners three at a time, with the first OTA extracted and the
other blocks as schematics (model, parameters from each corner's block simulations):

| Figure | slow_cold | typical | fast_hot |
|---|---|---|---|
| peak SNDR over seeds 1 to 8 (dB), `sndr_peak_db` | 81.35 | 80.30 | 78.36 |
| at (dBFS) | -2.5 | -2.5 | -3 |
| peak SNDR over seeds 9 to 16 (dB), `sndr_peak_check_db` | 81.32 | 80.30 | 78.12 |
| at (dBFS) | -2.5 | -2.5 | -2.5 |
| difference (dB), `sndr_seed_spread_db` | 0.03 | 0.01 | 0.24 |
| seed 1 alone, the bench before the change (dB) | 81.62 | 80.37 | 78.70 |
| total in-band noise at the peak (dBFS), over seeds 1 to 8 | -83.85 | -82.80 | -81.36 |
| quantization noise and distortion at the peak (dBFS), over seeds 1 to 8 | -86.90 | -86.02 | -86.16 |

The seed-1 row is from `make model` on commit 1df37f5 in a clean copy of the repository, with the
same parameters. With a single-seed spread of 0.25 to 0.44 dB, an average over eight seeds should
spread by about 0.1 to 0.15 dB, and the difference of two such averages by about 0.1 to 0.2 dB. The
run's differences of 0.01 to 0.24 dB are draws of a spread of that size, so the small ones at
typical and slow_cold are chance and not a smaller spread there. Because powers are averaged, the
noisier seeds weigh more, and each averaged peak lies 0.04 to 0.15 dB under the median of the single
seeds.

At fast_hot the averaged peak is 0.36 dB over the specification's 78 dB, more than the 0.24 dB
between the two halves. It is 1.64 dB under the 80 dB of `sndr_margin`, which fails there on the
present circuits and stands in the open items.

The quantization figure at fast_hot moved from -84.6 to -86.2 dBFS mostly because the averaged peak
lies at -3 dBFS and not at -2.5 dBFS. Near overload the quantization noise rises steeply. Without
noise the averaged SNDR is 83.2 dB at -3 dBFS and 82.3 dB at -2.5 dBFS (`sweep.csv` of the run).

## Run time

| Run | slow_cold | typical | fast_hot | `make model` |
|---|---|---|---|---|
| bench before the change, commit 1df37f5 (s) | 338.0 | 325.9 | 318.3 | 5 min 45 s |
| bench now, commit 086cb92 (s) | 270.2 | 249.4 | 244.9 | 4 min 37 s |
| amplitude sweep in that run, `sweep_wall_s` (s) | 5.3 | 4.1 | 5.1 | |

Both runs took the three corners three at a time on the shared 8-core machine, and `wall_s` is the
bench's own time. The block simulations take almost all of it and their time moves with the load of
the machine, which we take to be the cause of the difference between the two rows, since the sweep
is a few seconds of it. The amplitude sweep alone was also timed outside the bench on the same
parameters, three runs of the old code and three of the new in turn at each corner, with a scratch
script that is not kept. The old code (12 amplitudes and two more runs at the peak, seed 1 alone)
took 3.9 to 5.9 s, 4.9 s on average, and the new (288 records in one batch) 4.2 to 6.1 s, 5.1 s on
average. The sweep so costs about 0.2 s more, under 0.1% of the bench.

## Planted fault

`tests/faults/model_cd2_one_unit.patch` still applies. In a copy of the repository at commit 086cb92
with the patch applied, `signoff sim signoff/chudsm.toml model --corner typical` gives a peak of
49.3 dB over seeds 1 to 8 (49.3 dB over seeds 9 to 16), and the row `sndr_typical` fails, as do
`sndr` and `sndr_margin`. The sign-off's own fault run (`signoff run`) was not made.

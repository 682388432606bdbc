# DC transfer of the modulator

At a DC input u, in fractions of full scale, the mean bit density of a single-bit modulator is (1 + u) / 2. We check the whole modulator against that line at seven inputs from -0.7 to +0.7 of full scale in steps of 0.7/3, at typical and at slow_cold. `make transfer` runs one row-less bench for each input (`transfer_minus_70` to `transfer_plus_70`). Each bench runs the modulator bench with `--fraction U --check-transfer`, which prints the expected density and the error and fails when the error is more than 0.02.

## Results

From the schematic with estimated wire loads, nominal devices (no mismatch), 240 clocks of which the first 40 are discarded, so the density moves in steps of 0.005. Run time is the wall time of the ngspice run, with two runs at a time next to other work on the machine. Every run completed, and every error is within one step of 0.005. The largest are one step: +0.005 at zero input at both corners and -0.005 at +0.7 at slow_cold.

| Input u | Expected (1 + u) / 2 | Density, typical | Error, typical | Density, slow_cold | Error, slow_cold | Run time, typical | Run time, slow_cold |
|---|---|---|---|---|---|---|---|
| -0.700 | 0.150 | 0.150 | +0.000 | 0.150 | +0.000 | 453 s | 472 s |
| -0.467 | 0.267 | 0.265 | -0.002 | 0.270 | +0.003 | 620 s | 601 s |
| -0.233 | 0.383 | 0.385 | +0.002 | 0.380 | -0.003 | 526 s | 550 s |
| +0.000 | 0.500 | 0.505 | +0.005 | 0.505 | +0.005 | 517 s | 546 s |
| +0.233 | 0.617 | 0.615 | -0.002 | 0.615 | -0.002 | 530 s | 563 s |
| +0.467 | 0.733 | 0.735 | +0.002 | 0.735 | +0.002 | 513 s | 512 s |
| +0.700 | 0.850 | 0.850 | +0.000 | 0.845 | -0.005 | 528 s | 534 s |

## Run

`signoff sim signoff/chudsm.toml transfer_minus_70 transfer_minus_47 transfer_minus_23 transfer_zero transfer_plus_23 transfer_plus_47 transfer_plus_70 --corner typical,slow_cold --out build/transfer -j 2`, on commit 8820cda. This is `make transfer` with two jobs in place of four. It ended with status 0 after 63 minutes. The inputs ±0.467 and ±0.233 are given to six decimals. An earlier run at commit 834f253, with the first OTA and a 6 ns short-step window in the modulator deck, also passed at every input, with errors of at most 0.003.

# Run cost of the modulator bench

The whole-modulator transient is the longest run of the sign-off, so we measured it before setting
its time-out. All runs below are on the schematic, single-threaded ngspice 45, on an 8-core machine.

## 24-clock timing run

`make timing` runs the `modulator_timing` bench (the modulator deck cut to 24 clocks, 4 discarded)
at typical. We used it to choose the time step and tolerance of the long run.

| Deck setting | Steps per clock | ms per step | Wall time | I1 RMS |
|---|---|---|---|---|
| `.tran 0.2n`, reltol 1e-4 | 1792 | 3.22 | 141 s | 73.50 mV |
| `.tran 2n`, reltol 1e-4 | 791 | 4.32 | 86 s | 73.48 mV |
| `.tran 2n`, reltol 1e-3 | 374 | 4.85 | 46 s | 73.47 mV |

A print step of 0.2 ns caps the internal step at 0.2 ns, which forces about 1000 steps through each
quiet phase. With 2 ns the edges still get fine steps from the truncation-error control. The density
was identical in all three runs and I1 RMS moved by 0.04%, so the modulator deck uses `.tran 2n`
with reltol 1e-3. The block benches keep the tighter tolerances that their own figures need.

## 240-clock runs

| Run | Corner | Steps per clock | ms per step | Wall time |
|---|---|---|---|---|
| `make modulator` (typical and 5 mismatch samples at once, with 2 other ngspice runs on the machine) | typical | 343 | 4.83 | 7 min 19 s |
| `signoff sim ... modulator --corner slow_cold --samples 0` | slow_cold | 333 | 4.93 | 6 min 39 s |
| `signoff sim ... modulator --corner fast_hot --samples 0` | fast_hot | 336 | 4.55 | 6 min 10 s |

Each 240-clock run is about 82,000 steps. We set `minutes = 20` on the modulator bench, about three
times the longest run, so that a run on a loaded or slower machine is not cut off while a hung one
still fails well inside the CI limit.

## CI wall time

The sign-off runs eight modulator transients (three corners and five mismatch samples) on eight
cores next to the short block benches. The wall time of the whole CI run is recorded in the README
with its verdict.

# Run cost of the modulator bench

The whole-modulator transient is the longest run of the sign-off, so we measured it before setting its time-out. All runs below are on the schematic, single-threaded ngspice 45, on an 8-core machine.

## 24-clock timing run

`make timing` runs the `modulator_timing` bench (the modulator deck cut to 24 clocks, 4 discarded) at typical. We used it to choose the time step and tolerance of the long run.

| Deck setting | Steps per clock | ms per step | Wall time | I1 RMS |
|---|---|---|---|---|
| `.tran 0.2n`, gear, reltol 1e-4 | 1792 | 3.22 | 141 s | 73.50 mV |
| `.tran 2n`, gear, reltol 1e-4 | 791 | 4.32 | 86 s | 73.48 mV |
| `.tran 2n`, gear, reltol 1e-3 | 374 | 4.85 | 46 s | 73.47 mV |
| `.tran 2n`, trapezoidal, reltol 1e-3, abstol 1e-10, KLU, 1 TΩ shunts (the deck now) | 247 | 3.47 | 23 s | 73.62 mV |

The first three rows are from the first second stage and the last from the present one, so their I1 differs slightly. A print step of 0.2 ns caps the internal step at 0.2 ns, which forces about 1000 steps through each quiet phase. With 2 ns the edges still get fine steps from the truncation-error control. Within each circuit the density was the same in every run and I1 RMS moved by less than 0.05%, so the modulator deck uses `.tran 2n` with reltol 1e-3. The change from gear to trapezoidal integration, KLU and the shunts is explained in the note on the modulator's time-step stops. On the same deck trapezoidal and gear both kept every bit of a reltol 1e-5 reference and came within 0.4 mV of its I1. The block benches keep the tighter tolerances that their own figures need.

## 240-clock runs

`signoff sim signoff/chudsm.toml modulator --corner typical,slow_cold,fast_hot -j 8`, the present deck, 18 runs (each corner and its five mismatch samples), eight at a time:

| Corner | Steps per clock | ms per step | Transient time of one run |
|---|---|---|---|
| typical | 216 to 225 | 3.8 to 4.1 | 206 s nominal |
| slow_cold | 214 to 220 | 3.8 to 4.1 | 201 s nominal |
| fast_hot | 218 to 222 | 3.4 to 4.0 | 194 s nominal |

The 18 runs took 10 minutes of wall time in three rounds of about 3.5 minutes. Each run is about 53,000 steps. We set `minutes = 20` on the modulator bench, about five times the longest run, so that a run on a loaded or slower machine is not cut off while a hung one still fails well inside the CI limit.

## CI wall time

The sign-off runs the 18 modulator transients next to the block benches, the settling benches and the planted faults on eight cores. The whole of `.ci/run` on a fresh clone of commit 5126b23, with an empty HOME, took 7 min 53 s, of which the spec rows took 433 s and the planted faults 28 s. That run ended SIGNOFF FAIL on one planted fault, `ota_ac_without_hold`, which is now listed as a miss in the open items.

## With the drawn OTA and short steps at the clock edges

Two later changes raised the cost of a modulator run. The deck now keeps the time step short for
10 ns after each clock edge (note on the modulator's time-step stops), which takes about 600 time
points a clock in place of about 220. The first OTA is now its extracted layout. Magic's netlist
gives each finger its own device (255 transistors in place of 62), and a step then cost three times
as much, so `make extracted` merges the parallel fingers and leaves out the shorted dummies. With
the merged netlist `ota_ac` gives the same figures to 0.001 dB as with Magic's.

`make timing` (24 clocks, typical), on one otherwise quiet run of the machine:

| OTA netlist | Steps per clock | ms per step | Wall time |
|---|---|---|---|
| schematic | 648 | 4.11 | 65 s |
| extracted, one device a finger | 639 | 12.19 | 199 s |
| extracted, fingers merged (the benches now) | 640 | 4.60 | 76 s |

In the CI run of commit 69fcd7b the 18 modulator runs took 600 steps a clock at 7.3 to 8.2 ms a
step, 12 to 20 minutes each, eight at a time next to other work on the machine. We set `minutes =
45` on the modulator bench. The whole `.ci/run` took 52 min 20 s, of which the spec rows of
`chudsm` took 2948 s, its planted faults 46 s, and the whole `ota` configuration about 2 minutes.
That run shared the machine with other simulations. The run of commit 65baa0e, which changed only
comments and documents after 69fcd7b and gave every figure equal, had the machine to itself: each
modulator run took 8.4 to 9.1 minutes, the spec rows of `chudsm` 1611 s, its planted faults 45 s,
and the whole `.ci/run` 29 min 38 s, just inside the 30-minute aim. The 18 modulator transients,
which the locked rows ask for, take most of it.

## Model bench and the long sine run

The `model` bench runs five block simulations at its corner, one after the other on one core, and
then the loop model: the unit capacitances (under a second), the OTA transfer at both biases (about
45 s at typical), the first integrator's steps (about 85 s), eight comparators under mismatch with
a nominal copy (about 100 s), and `.noise` of the held integrator (about 20 s). The amplitude sweep
of twelve records of 2^16 clocks takes a few seconds. In the run of `make model` on commit 8570a4e
(three corners at once, next to other work) the bench took 289 s at typical, 327 s at slow_cold and
295 s at fast_hot. The planted fault on Cd2 reruns it at each corner. Before the OTA transfer's
iteration limits were raised, 90 sweep points at slow_cold fell back to a transient and that bench
alone took 15 minutes, so we set `minutes = 20` on it.

The transistor sine run of `make sine` (4196 clocks at typical) took 9889 s of wall time on one
core, 597 time steps a clock at 3.9 ms a step (note on the sine run).

The whole `.ci/run` of commit 75fe7c6 on a fresh clone with an empty HOME, with nothing else running
on the 8 cores, took 50 min 45 s: the spec rows of `chudsm` 2345 s, its planted faults 549 s (of
which the Cd2 fault's three model runs take most), and the `ota` configuration about 2 minutes. The
18 modulator runs took 611 to 787 s each, and the model bench 330 to 355 s a corner. This is over
the 30-minute aim. The modulator runs that the locked rows ask for and the model bench with its
fault reruns make most of it. The planted Cd2 fault brought the model's peak SNDR to 49.0 to 50.3 dB,
with I1 and I2 at their clip levels.

## Step guard and tighter Newton tolerance

The review that measured the deck's numerical floor (note on the deck's numerical floor) also
found the sign-off too slow to land on a 2-core machine. The CI run of commit f8400d6 took 48 min
17 s on 8 cores, and its benches added up to about 296 core-minutes, of which the 18 modulator runs
took 199. We made four changes:

- The modulator deck's breakpoint marks gave way to a step guard (note on the modulator's time-step
  stops). The deck now takes 340 to 450 points a clock in place of about 640, at a few percent more
  time a point for the tighter Newton tolerance.
- The settling benches (`int1_settle`, `int1_settle_null`) find the slow nets' levels in a light
  first run and start the two measured runs there, with two warm-up clocks in place of 32 (note on
  the settling bench's unsettled start). A run takes 115 to 140 s of one core in place of 279 to
  324 s.
- The `step` bench runs on the modulator deck's guard and options, about 170 s a corner in place of
  about 300 s. Its row figure, the second stage's summing common mode, moved by at most 1.8%
  (0.0117829 to 0.01168 V at fast_hot, 0.0129701 to 0.012968 V at typical, 0.00945791 to
  0.0092921 V at slow_cold). Its printed peaks of I1 and I2 moved by up to 15%, because the bits
  after the step differ.
- The planted Cd2 fault reruns the model bench at typical alone (row `sndr_typical`), once in place
  of three times.
- `ota_ac`, `ota_open_loop` and `clock_gen` take longer steps where their figures did not move by
  more than 0.01 dB or 0.6%.

Points per clock of the modulator deck, from the 240-clock runs of the dry run below (extracted OTA,
the other blocks as schematics):

| Corner | Points per clock | Largest Newton iterate (V) |
|---|---|---|
| typical, nominal and 5 samples | 370 to 374 | 1.48 to 2.09 |
| slow_cold, nominal and 5 samples | 427 to 433 | 1.32 to 1.71 |
| fast_hot, nominal and 5 samples | 342 to 347 | 2.03 to 2.35 |

The caps follow the switching, which lasts longer at slow_cold. PSP evaluations take about 75% of
the time (`perf record` of a 24-clock run at typical), so the time of a run follows its points and
Newton iterations, about 2.9 iterations a point over 262 kit devices.

The CI run of commit 1df37f5 (`.ci/run` on a fresh clone with an empty HOME, 8 cores with nothing
else running, extracted OTA and the other blocks as schematics in every bench) ended with status 0
in 30 min 8 s, SIGNOFF OPEN for `chudsm` with only the listed fault miss open and SIGNOFF PASS for
`ota`. Its benches and faults added up to 186.0 core-minutes (`doc/bench_time.py`):

| Bench | Core-minutes |
|---|---|
| `modulator`, 18 runs of about 7.3 minutes, eight at a time | 131.7 |
| `model`, three corners | 14.9 |
| `int1_settle` | 14.0 |
| `step` | 8.0 |
| planted Cd2 fault, the `model` bench at typical | 5.4 |
| `ota_loop` | 4.3 |
| each of the others | under 3 |

Both are over the aims of 30 minutes and 150 core-minutes, and stand in the open items. The earlier
runs of this section (a dry run of commit 3bebc74 and the CI run of commit e777152) shared the
machine with other simulations, and their times are not comparable.

A point of the modulator deck costs more than before. A 24-clock run at typical (`make timing`, extracted OTA)
on commit e777152 with one or two other simulations took 404 points a clock (with the supply ramp)
at 3.7 ms a point, 1.51 s a clock, against 638 points at 2.6 ms, 1.65 s a clock, for the deck with
marks at the start of this work. The tighter Newton tolerance and the longer steps between the
switching take more iterations a point, so a clock costs only about 10% less.

## Block benches and the second integrator's settling bench

The second integrator's settling bench (`int2_settle`, note on the second integrator's settling)
adds about 1.6 core-minutes at the three corners. We paid for it in four block benches, each
checked against its figures before the change at the three corners:

- `clock_gen` takes steps of up to 200 ps at reltol 1e-5 in place of 50 ps at 1e-4, and stops at
  520 ns in place of 620 ns, 20 ns after the last edge it measures. Every edge, gap, width and
  current is within 0.31% of a run with 20 ps steps at the three corners, where the old deck was
  within 0.50%. The row figures moved from 0.5967 to 0.5963 ns (clear gap, fast_hot) and from
  1.2014 to 1.2007 ns (edges, slow_cold).
- `comparator` stops 20 ns after its last measured strobe in place of running a fourth clock.
  Every figure is the same to the printed digits. Longer steps were tried and dropped: with steps
  of up to 100 ps at reltol 1e-5 the resolve time stayed within 0.6% of 5 ps steps, but the
  comparator's mean supply current at fast_hot moved by 9%, in the averaged current and in the
  charge drawn alike.
- `ota_ac` takes steps of up to 5 ns in place of 2 ns in its 6 us transient. The output common
  mode moved by at most 0.02 mV and stays within 0.05 mV of an 8 us run with 0.5 ns steps at the
  three corners. The gains moved by at most 0.001 dB.
- `step` runs 50 clocks after the input step in place of 60 and reads the summing common mode over
  the last 20 of them. Up to its end the run is the old one, so the printed peaks of I1 and I2 did
  not move. The row's figure moved from 0.012968 to 0.013026 V at typical (+0.45%), by -0.16% at
  slow_cold and by -0.14% at fast_hot. At typical the new window starts 50 clocks after the supply
  ramp, where the start still holds the summing common mode 0.06 mV above the largest value of the
  old window.
- `int1_settle_null` was tried with both measured copies at the clock rate in place of four times
  slower (figure 0 at typical, 1.1e-5% at slow_cold, 5e-5% at fast_hot, against 4.4e-5% before).
  We did not keep it, because the null run with both copies slow is the test of the settling
  bench's slow reference that the design review asks for (case 8). Its rows in the table below are
  that trial.

Run time of each ngspice run in seconds, from the creation of its log to its last write. Each round
ran the benches of commit 1df37f5 (before) and of commit 987359f (after) side by side, one run at a
time each, while other simulations took the rest of the 8 cores.

| Bench | Corner | Before, round 1 | After, round 1 | Before, round 2 | After, round 2 |
|---|---|---|---|---|---|
| `clock_gen` | typical | 13.7 | 7.3 | 13.4 | 9.3 |
| `clock_gen` | slow_cold | 13.8 | 7.3 | 13.8 | 9.6 |
| `clock_gen` | fast_hot | 13.2 | 7.8 | 14.7 | 8.7 |
| `comparator` | typical | 13.6 | 11.6 | 16.8 | 13.2 |
| `comparator` | slow_cold | 12.9 | 10.1 | 16.7 | 12.4 |
| `comparator` | fast_hot | 13.2 | 10.2 | 18.1 | 13.6 |
| `ota_ac` | typical | 9.7 | 8.6 | 12.4 | 10.8 |
| `ota_ac` | slow_cold | 11.6 | 10.6 | 17.2 | 15.0 |
| `ota_ac` | fast_hot | 8.2 | 6.7 | 10.2 | 8.5 |
| `step` | typical | 161.8 | 166.8 | 180.7 | 154.9 |
| `step` | slow_cold | 205.8 | 171.8 | 194.4 | 188.0 |
| `step` | fast_hot | 162.3 | 140.1 | 168.0 | 135.1 |
| `int1_settle_null` | typical | 151.5 | 107.6 | 140.6 | 110.7 |
| `int1_settle_null` | slow_cold | 150.9 | 117.5 | 129.8 | 102.3 |
| `int1_settle_null` | fast_hot | 134.6 | 96.4 | 174.7 | 101.3 |
| sum in a sign-off, `int1_settle_null` at typical only | | 791 | 667 | 817 | 690 |

The load moved the times of single runs by up to half. Transient Newton iterations at typical, which
the load does not move, fell from 31,000 to 18,800 in `clock_gen`, from 82,100 to 64,100 in
`comparator`, from 15,500 to 12,500 in `ota_ac` and from 176,000 to 129,100 in `int1_settle_null`,
whose finding run takes 38,600 of them (copies of the decks with `rusage`, run outside the
project's benches).

`int2_settle` at commit 567fa31 took 31.1, 31.8 and 34.4 s at typical, slow_cold and fast_hot, 97 s
in all, next to its tighter copy and other simulations (`signoff sim signoff/chudsm.toml
int2_settle --corner typical,slow_cold,fast_hot --samples 0 -j 1 --out build/int2_final`). The four
changes that we kept saved 81 and 97 s in the two rounds, about what the new bench costs.

In these runs the log of a run was created up to 355 s after its command file when the machine was
full, while the run itself took its usual time. In the first run of the day, on a quiet machine,
the two were within a second. `doc/bench_time.py` counts from the command file, so on a busy
machine its sums include that wait.

## The OTA's second cut

The CI run of commit 76c658c (`.ci/run` on a fresh clone with an empty HOME, 8 cores with nothing
else running) ended with status 0 in 28 min 17 s, SIGNOFF OPEN for `chudsm` and SIGNOFF PASS for
`ota`. Its benches and faults added up to 181.6 core-minutes:

| Bench | Core-minutes | Against commit 1df37f5 |
|---|---|---|
| `modulator`, 18 runs | 128.0 | 131.7 |
| `int1_settle` | 14.2 | 14.0 |
| `model`, three corners | 13.3 | 14.9 |
| `step` | 7.0 | 8.0 |
| `ota_loop`, with the booster loops | 4.7 | 4.3 |
| planted Cd2 fault | 4.2 | 5.4 |
| planted sink-ratio fault, with its extraction | 2.5 | |
| `int1_settle_null` | 2.4 | |
| `int2_settle`, new | 1.2 | |
| each of the others | under 1 | |

The modulator runs took 350 to 444 points a clock, with the 10 ps steps through the first three
strobes (note on the modulator's time-step stops). The run before it, of commit e8e29c7, without
those steps and with the step bench stopping at slow_cold, took 30 min 2 s and 188.9 core-minutes
with the modulator runs at 134.8, on the same free machine.

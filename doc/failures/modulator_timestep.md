# Modulator run stopped with a time step too small

## Cause

Runs of the modulator deck stopped with "Timestep too small ... trouble with node vrefp". Earlier runs of 4000 clocks at typical stopped the same way at 157, 493 and 781 us, with trapezoidal or gear integration and with or without KLU. Two cases repeat exactly: a DC input of +0.5 of full scale at typical stops at 3.2467 us, and +0.25 at ss, 1.32 V, -40 C with the corner's resistor and capacitor at wcs stops at 43.97 us.

Each stop is one Newton iteration that ran away. In the typical case ngspice tried a 0.43 ns step to the end of a falling clock edge, across the switching of the clock generator's input stage and the start of the comparator's precharge. For nine iterations the clock generator's nodes swung by up to 5 V. The tenth iteration put the comparator's internal nodes at +1.7 kV and -1.0 kV, the next spread to the integrators, and the twelfth reached 1e82 V. The kit's PSP model, compiled for ngspice's OSDI interface, does not limit the terminal voltages from one iteration to the next, as ngspice's own MOS models do, so nothing held the iterates back. Its evaluation overflowed and the solution became NaN. ngspice starts each retry at a shorter step from the last iterate, so every retry down to 2.5e-21 s began from NaN terminal voltages and failed. The ss case ran away the same way 2.9 ns after a rising edge.

The node vrefp is named only because it is the first unknown of the convergence check that no source fixes (it follows vdd and vrefp_supply). With a voltage-controlled copy of inp, of the bias line ota1_bias or of a clock generator stack node placed ahead of vrefp, the typical run stopped at the same time point and named the copy.

Iterations that run away are common, and only the rare one that overflows stops the run. So each stop lands at a different clock, and any change to the deck moves it. This is why splitting vrefp among its loads, or defining vrefn before vrefp, let the typical run finish. With the old deck, every iteration that put a transistor terminal beyond 3 V came within 7.7 ns after a clock edge:

| Run, old deck | Iterations beyond 3 V | Beyond 10 V | Largest |
|---|---|---|---|
| typical, +0.45 of full scale, 40 clocks | 426 | 22 | 169 V |
| slow_cold, +0.25, 60 clocks | 415 | 33 | 93 V |
| ss, 1.32 V, -40 C, +0.25, up to the stop after 220 clocks | 8327 | 1748 | overflow |

We found no fault of the circuit at vrefp:

- At the last accepted point before the typical stop, vrefp is 0.800000 V, its source carries no current and every switch on it is off.
- After the supply ramp no junction of a device on vrefp is forward biased. The highest p+ terminal is an input plate of the first integrator at 1.02 V during the non-overlap, against an n-well at 1.2 V. While the supply ramps in the first microsecond, the references forward-bias those junctions (0.45 mA from vrefp at t = 0), long before any stop.
- The junction areas of every switch on vrefp match its fingers, for example 3.8 and 5.3 um² for the four-finger switch of the first integrator.
- No node drifts. Over 1000 clocks at +0.45 of full scale (old deck, completed), the mean of every node at the end of phase 1 moved by at most 15 mV, the largest on logic stack nodes, so floating plates and summing nodes hold their charge.

We read the iterations by running the stopping decks with a small preloaded library, not part of the project, that traps floating-point overflow and records the terminal voltages of each PSP evaluation.

## Fix

The deck keeps the time step short where the circuit switches. A flat PWL source, repeated each clock, has a corner every 0.2 ns for 10 ns after each clock edge. Each corner is a breakpoint, and ngspice starts again with a short step after each one, so the steps through the switching stay at about 0.1 ns or less (at most 0.104 ns in clock 100 of the typical run below). Newton then starts each step close to its solution. The window covers the last switching at slow_cold, the delayed clocks and the DAC gates up to 7.7 ns after an edge.

Iterations beyond 3 V, typical, +0.45 of full scale, 40 clocks, first OTA:

| Deck | Beyond 3 V | Beyond 10 V | Time points |
|---|---|---|---|
| old deck | 426 | 22 | 9341 |
| trtol = 1 | 11 | 0 | 21228 |
| maximum step 0.5 ns | 230 | 5 | 21924 |
| corners every 0.8 ns for 6 ns | 13 | 0 | 11247 |
| corners every 0.6 ns for 6 ns | 0 | 0 | 12612 |
| corners every 0.4 ns for 6 ns | 0 | 0 | 14065 |
| corners every 0.2 ns for 6 ns | 0 | 0 | 18184 |
| corners every 0.2 ns for 10 ns (the deck now) | 0 | 0 | 25067 |

At the other corners the window and the spacing matter more:

| Run | Deck | Beyond 3 V | Largest |
|---|---|---|---|
| slow_cold, +0.25, 60 clocks | corners every 0.2 ns for 6 ns | 10, all 6 to 7.7 ns after an edge | 3.9 V |
| slow_cold, +0.25, 60 clocks | corners every 0.2 ns for 10 ns | 0 | |
| ss, 1.32 V, -40 C, +0.25, 240 clocks | corners every 0.4 ns for 6 ns | 57 | 33 V |
| ss, 1.32 V, -40 C, +0.25, 240 clocks | corners every 0.2 ns for 6 ns | 13 | 8.5 V |

The few that remain come from the comparator's SR latch as it flips, about 3.8 ns after a rising edge, and stay below 10 V.

The deck takes about 600 time points a clock in place of about 220. Short steps converge in fewer iterations, so a 240-clock run at typical takes about 500 s in place of about 200 s on the shared machine. The settings of the old fix (trapezoidal integration, KLU, 1 TΩ shunts, abstol 1e-10) do not bear on the cause. We kept them, because trapezoidal integration takes fewer points for the same bits and I1.

## Runs

All on the schematic, with the modulator deck of `benches/modulator.py` run outside the project benches on the corner headers that `signoff sim` writes. Commit 834f253 has corners every 0.2 ns for 6 ns and the first OTA; commit 8820cda has the 10 ns window and the OTA with boosted cascodes.

| Run | Old deck | Deck now |
|---|---|---|
| +0.5 of full scale, typical, 240 clocks | stops at 3.2467 us | completes at 8820cda, density 0.75, none beyond 3 V, 605 points a clock, 499 s |
| +0.25, ss, 1.32 V, -40 C, wcs, 240 clocks | stops at 43.97 us | completes at 8820cda, density 0.625, none beyond 3 V, 613 points a clock, 458 s |
| +0.45, typical, 1000 clocks | completes in 17 minutes | not run |
| +0.5, typical, 1000 clocks | not run | completes at 8820cda, density 0.75 (720 ones in 960 clocks), 603 points a clock, 37 min |
| +0.5, typical, 4000 clocks | not run | completes at 834f253, density 0.75 (2970 ones in 3960 clocks), 432 points a clock, 1 h 45 min |

## Start without an operating point

In the CI run of commit 8570a4e two of the five mismatch samples at slow_cold stopped at the first
time point. Their operating point at zero supply failed every stepping method, and ngspice's
transient fallback ended in NaN with "timestep too small; initial timepoint". The deck now starts
the transient from every node at zero (`uic`), which is where the ramped supply starts anyway. Both
samples then ran through. The nominal runs kept their density and supply current, and I1 RMS moved
by less than 2% (typical, 75.1 mV before and 77.1 mV after).

## Step guard in place of the marks

The marks kept every run safe but cost about 640 time points a clock, because every corner of the
mark source is a breakpoint, after which ngspice drops to first order and cuts the next step to a
tenth of the gap. The deck now caps the step with a Verilog-A device instead (`step_guard`,
compiled by OpenVAF). It calls `$bound_step` from the time since the last clock edge, which caps
the step in ngspice's truncation routine without adding a breakpoint:

| After | Cap |
|---|---|
| both edges, first 2 ns (the clock ramp and the clock generator's input stage) | 0.05 ns |
| rising edges, 2 to 6 ns (the comparator regenerates) | 0.05 ns |
| both edges, up to 10 ns (delayed phases, RC delays, DAC gates) | 0.1 ns |
| the supply ramp before the first edge | 2 ns |
| anywhere | the next edge plus 0.05 ns |

We chose the caps with a preloaded library that records the largest terminal voltage of every PSP
evaluation (`benches/newton_watch.c`, the same kind of library as above, now part of the
project). Each variant ran the modulator deck outside the project's benches at 24 or 60 clocks:

| Variant | Corner | Iterations beyond 3 V | Largest | Where |
|---|---|---|---|---|
| 0.1 ns for 10 ns, nothing finer | typical | 100 | 8.4 V | comparator latch, 3.4 ns after a rising edge |
| 0.2 ns for 10 ns, 0.05 ns for 2 to 6 ns after rising edges | typical | 179 | 5.1 V | clock generator, 1.0 ns after a rising edge |
| 0.1 ns for 10 ns, 0.05 ns for 2 to 6 ns after rising edges | fast_hot | 250 | 3.4 V | clock generator, 0.84 ns after a rising edge |
| the same | ss, 1.32 V, -40 C | 65 | 3.2 V | clock generator, 0.82 ns after a rising edge |
| 0.07 ns for the first 6 ns after both edges | fast_hot | 6 | 3.3 V | |
| the caps of the table, 60 clocks | typical, slow_cold, fast_hot, ss at 1.32 V and -40 C | 0 | 2.1, 1.6, 2.2, 2.5 V | |

Two faults of the first guard showed in these runs:

- With a 10 ns print step (the largest step ngspice takes), some runs stepped from 3.7 ns before a
  rising edge straight to the end of the clock's 1 ns ramp. The clock source had left no
  breakpoint at the start of that edge, and 80 iterations at each corner went beyond 3 V. The
  guard now never lets a step pass an edge by more than 0.05 ns.
- OpenVAF keeps only the last `$bound_step` of an evaluation, not the smallest. The first guard
  called it once for each window, so the cap of the supply ramp was lost, and one slow_cold run went
  to 5.6 V in the clock generator at 0.53 us while the supply rose. The guard now finds the smallest
  cap first and calls `$bound_step` once. A test of the guard (`tests/test_step_guard.py`) holds
  both.

At typical the deck now takes about 370 points a clock, of which about 290 fall inside the 10 ns
windows. Points per clock and run times are in the run-cost note. In the sign-off, the project rows
`newton_iterate_peak` and `newton_iterate_peak_mismatch` hold the largest iterate of every
`modulator` run, nominal and under mismatch, to 3 V.

## The first strobes after the ramp

With the OTA's second cut, the `modulator` run at typical (nominal devices) put one Newton iterate
at 9.5 V, 13 iterations beyond 3 V, in the comparator's set buffer 3.4 ns after the first clock
edge, and the CI run of commit e8e29c7 put one at 3.8 V at slow_cold (mismatch sample 4) 4.4 ns
after the second edge. Both runs finished with the right density. In the first clocks after the
ramp I2 is still near zero while the bias and the common modes settle, so the comparator is
balanced and regenerates from mid-rail within about 0.2 ns, faster than the 0.05 ns fine step can
follow. Later strobes start from an unbalanced I2. The first cut's runs passed these points by
chance. Watching the StrongARM's drain nodes as well did not help, because the runaway comes within
the fine steps.

The guard now takes 10 ps steps for 8 ns after each rising edge of the first three clocks, about
2,400 points in a run. 24-clock runs (`modulator_timing`, five mismatch samples at typical,
slow_cold and fast_hot, on the deck and circuits of commit 76c658c) then peaked at 1.37, 2.00 and 2.26 V. Over the 240 clocks of a
`modulator` run the window adds about 3% of its points. In the CI run of commit 76c658c every one of
the 18 `modulator` runs stayed at or under 2.34 V.

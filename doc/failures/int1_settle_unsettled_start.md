# Settling bench measured an unsettled common mode

## Cause

The first cut of `int1_settle` ramped the supply from zero with I1 preset by initial conditions and ran six neutral clocks before the measured steps. The control net of the amplifier's switched-capacitor CMFB started at 0 V, so the output common mode rose with the supply to about 1.0 V. The CMFB brought it back in about ten clocks, but in every phase 2 on the way Cs1's bottom plates, precharged to VREFN, shared charge with the summing nodes. The summing nodes have no other DC path and return to VREFN only by about 13% a clock. At the first measured step the output common mode was still 43 mV off 0.5 V and the summing nodes 71 mV off VREFN, and error_pct read 0.51% at typical. The run also took 17 min 41 s for eight slow steps.

## Fix

- The deck now starts at full supply with every floating node set: the outputs at 0.5 V, the summing nodes and bottom plates at VREFN, the second-stage sampling plates at 0.5 V and the CMFB control net at a straight-line fit of its settled level against the supply.
- Eight warm-up clocks at four times the clock rate settle the rest, and the first of two neutral clocks integrates the I1 preset. At the first step the output common mode is within 6 mV of 0.5 V and the summing nodes within 3 mV of VREFN at typical.
- The deck checks both at every sample and fails beyond 30 mV, so an unsettled start can no longer pass as a settling error.
- The circuit is simulated once at the clock rate and once with the measured clocks eight times slower, each run holding one copy. The slow run stops after its second step, the last one that error_pct uses. The deck takes 2.2 min at typical.

With the fix error_pct reads 0.008% at typical.

## Run

`int1_settle` at typical, on the schematic.

## Later change

The deck later grew to 32 warm-up clocks (note on the SNDR at fast_hot) and took about 5 minutes a
corner. It now runs three times. A first run at reltol 1e-3 replays the 32 warm-up clocks and
finds the levels of the control net, the output common mode, I1 and the summing nodes. The two
measured runs start from those levels with two warm-up clocks each, at the same reltol 1e-5, vntol
1e-7 and 0.1 ns step as before, and the slow run is clocked four times slower in place of eight.
With a time constant near 8 ns, four times the phase still leaves the slow copy settled far below
the microvolt. Against the old deck, error_pct moved by at most 0.0004 points and the charge
nonlinearity by at most 0.00012 points at typical, slow_cold and fast_hot, and at the two
crossings that keep rows (ss at 1.32 V and -40 C, ff at 1.08 V and 125 C). Each run takes 115 to
140 s of one core in place of 279 to 324 s (`signoff sim signoff/chudsm.toml int1_settle`, extracted
OTA, on a machine shared with other simulations). Eight times slower on the new start gave error_pct
within 0.0006 points of four times.

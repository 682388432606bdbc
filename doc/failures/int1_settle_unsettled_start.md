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

# Settling bench lost its preset at slow_cold

## Cause

At slow_cold the operating point of the settling deck did not converge. Gmin stepping and source stepping both failed, and ngspice fell back to its transient operating point, which ignores the initial conditions. I1 then started at -0.088 V in place of the +0.14 V preset. Two things made the matrix hard to solve at -40 C:

- The summing nodes and the CMFB control net have no DC path.
- The preset forced the two outputs 140 mV apart while both amplifier inputs sat at VREFN, so the high-gain output stage had to carry the difference.

A supply ramp from zero did not help. At low supply the summing nodes were pulled below ground and part of the preset charge on Ci1 leaked through forward-biased junctions, so I1 came back at 0.066 V.

## Fix

- The deck sets `rshunt=1e12`, which puts 1 TΩ from every node to ground and gives the floating nets a DC path. Over a run the shunts leak less than 1 fC from the summing nodes, against 0.9 pC moved by a full-scale step.
- The initial conditions are symmetric (both outputs at 0.5 V, I1 = 0).
- The deck uses the KLU solver. With the symmetric start the default solver still failed at slow_cold once the deck tightened reltol to 1e-5 and vntol to 1e-7 before the transient, and I1 read 0.046 V before the first step. With KLU the operating point converges by dynamic gmin stepping at every corner, and the typical and fast_hot figures are unchanged to the printed digits.
- The preset is integrated by the first neutral clock, a step of preset / 0.3 per side with q = 0. I1 reads 0.1398 V before the first measured step at slow_cold and 0.1399 V at typical.

## Run

A single-copy cut of the `int1_settle` deck at slow_cold, run outside the project benches, then `signoff sim signoff/chudsm.toml int1_settle --corner C` at each corner, on the schematic. Operating-point-only cuts of the deck at slow_cold compared the solver settings.

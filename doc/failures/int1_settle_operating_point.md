# Settling bench lost its preset at slow_cold

## Cause

At slow_cold the operating point of a settling copy did not converge. Gmin stepping and source stepping both failed, with the supply at zero as well as at full value, and ngspice fell back to its transient operating point, which ignores the initial conditions. I1 then started at -0.088 V in place of the +0.14 V preset. The floating summing nodes and the CMFB control net, which have no DC path, made the matrix nearly singular at -40 C.

A supply ramp from zero did not help. At low supply the summing nodes were pulled below ground and part of the preset charge on Ci1 leaked through forward-biased junctions, so I1 came back at 0.066 V.

## Fix

The settling decks set `rshunt=1e12`, which puts 1 TΩ from every node to ground. The operating point then converges by dynamic gmin stepping at every corner with all initial conditions applied, and I1 holds 0.139 V through the warm-up at slow_cold. Over the run the shunts leak less than 1 fC from the summing nodes, against 0.9 pC moved by a full-scale step.

## Run

A single-copy cut of the `int1_settle` deck at slow_cold, run outside the project benches, on the schematic.

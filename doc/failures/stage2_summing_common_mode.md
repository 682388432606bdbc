# Second integrator's summing nodes drifted off VREFN

## Cause

In the first cut the Cs2 input plates were shorted together in phase 2 and the Cd2 input plates were shorted together in phase 1. Both pairs then float in one phase, so neither capacitor carries common-mode charge between the summing nodes and a driven level. Over a clock the common mode of the summing nodes keeps its old value exactly, and the charge that the summing switches inject each clock adds up until junction leakage balances it.

The `step` bench printed the summing nodes 0.163 V off VREFN at slow_cold and 0.085 V off at fast_hot at the end of phase 2. A pMOS input pair that far from its planned level loses tail headroom at 1.08 V, and nothing bounds the drift on a longer run.

The first integrator does not have this fault, because its Cs1 input plates are driven in both phases (by the input, then by VREFP or VREFN).

## Fix

Cd2 samples I1 in phase 1 through its own output gates, in place of the reset short, and takes VREFP or VREFN by the bit in phase 2 as before. Its input plates are then driven at a 0.5 V common mode in both phases, so each clock pulls the summing common mode towards VREFN by Cd2 / (Ci2 + Cd2), about 13%, as Cs1 does in the first stage.

Cd2 now also carries I1 into the second integrator, so Cs2 drops from 10 units to 7 and c2 = (Cs2 + Cd2) / Ci2 stays 0.5. The reference step per side is unchanged, so b2 stays 0.15. I1 still drives 0.4 pF a side in phase 1.

The `ota_loop` bench had copied the same second stage as its OTA2 load, with the Cd2 plates reset by a short in phase 1 and taken to VREFN in phase 2. Its OTA2 inputs sat at -0.02 to -0.06 V, so the margins of OTA2 were read at a wrong input level. Its Cd2 plates now take a 0.5 V bench level in both phases, and the bench fails when either amplifier's inputs sit more than 30 mV off VREFN. OTA2 then sits at 0.20 V at every corner.

## Run

`step` at slow_cold and fast_hot, schematic, before and after the change. Before, `i2_summing_offset_v` was the worst distance of the summing common mode from VREFN at the end of phase 2 over the 60 clocks after the input step: 0.163 V and 0.085 V with the old second stage, 0.022 V and 0.014 V with the new one. It is now read over the last 20 of those clocks only, where the start-up residue has gone: 5.7 mV at slow_cold, 9.1 mV at typical and 14.1 mV at fast_hot.

`ota_loop` at all three corners, schematic, before and after the change to its load.

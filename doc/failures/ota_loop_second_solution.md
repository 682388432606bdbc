# Loop bench found a second operating point at typical

## Cause

With the boosted OTA, `ota_loop` at typical gave no common-mode crossing in phase 2 and a differential phase margin of 39 to 52 degrees there, while the other corners were normal. Each `op` and `ac` of the bench solves the operating point again, and the inputs were held only through 100 Mohm. With 70 dB of open-loop gain the first op of phase 2 found no solution by gmin or source stepping and took ngspice's transient fallback, which put the inputs at 0.35 V. The hold trim then moved the hold sources to 0.05 V, and the ac analyses landed on a solution with both outputs near the supply (1.15 V, `cmfb` at 0.46 V).

Two changes did not mend it. Nodesets on the outputs, inputs and `cmfb` alone still left the extracted run at typical with the fallback. A 1 Tohm path for the shorted Cs2 plates, which float in phase 2, made the schematic run worse (a common-mode margin of 35 degrees).

## Fix

- The input holds are 1 Mohm. At the loop crossing the summing node sees about 0.2 kohm through Ci1 and Cs1, so the hold does not move the margins.
- `.nodeset` on the outputs, inputs and `cmfb` of both OTAs at the levels of the clocked transient.
- A hold trim larger than 10 mV is skipped, since it can only come from an op away from the transient's levels.

Only the start of the clocked transient still comes from the transient fallback.

## Run

A copy of the `ota_loop` deck of `signoff sim signoff/chudsm.toml ota_loop --corner typical` with the extracted OTA, run by hand with the holds at 1 Mohm: every op of both phases converges by gmin stepping, the phase-2 outputs sit at 0.492 V, and the worst margins are 65.6 degrees differential and 72.5 degrees common mode.

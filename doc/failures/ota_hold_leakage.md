# Small-signal holds of 1 Tohm do not hold

## Cause

The small-signal decks hold the OTA inputs and the `cmfb` net through bench resistors after a clocked transient. With 1 Tohm we found that the operating point never reproduced the transient:

- The gate leakage of the input pair and of the pMOS sources is 40 pA at typical and about 200 pA at fast_hot, so a 1 Tohm hold drops 40 V to 200 V.
- We tried to carry that leakage in the hold source, measured first through a 1 ohm hold. The simulator's current tolerance of 1 pA then leaves about 1 V of error on the source, and the operating point either failed to converge or landed with the output common mode near 0.24 V.

## Fix

- The holds are 100 Mohm. Across them the leakage drops a few mV, and each input hold source is trimmed once so that its net sits at the value found in the transient.
- A slow common-mode servo drives the far end of the `cmfb` hold and keeps the output common mode at the transient value, so the check of 10 mV against 0.5 V judges the CMFB itself.
- Above 100 kHz, where `ota_loop` reads its margins, 100 Mohm loads a summing node by less than 0.2%. In `ota_ac` the hold only touches the common mode.

## Run

`ota_loop` at typical, schematic: the 1 Tohm operating point failed gmin and source stepping and printed an output common mode of 0.24 V; with 100 Mohm every case sits within 3 mV of 0.5 V.

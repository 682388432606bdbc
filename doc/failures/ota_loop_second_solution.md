# Loop bench found a second operating point at typical

## Cause

With the boosted OTA, `ota_loop` at typical gave no common-mode crossing in phase 2 and a differential phase margin of 39 degrees there, while the other corners were normal. Each `op` and `ac` of the bench solves the operating point again, and the inputs are held only through 100 Mohm. The open amplifier then also has a solution with both outputs near the supply (1.15 V, `cmfb` at 0.46 V), and the ac of phase 2 at typical landed on it.

A 1 Tohm path for the shorted Cs2 plates, which float in phase 2, made it worse at typical (a common-mode margin of 35 degrees), so we left it out.

## Fix

`.nodeset` on the outputs, inputs and `cmfb` of both OTAs at the levels that the clocked transient reaches, so that every solution starts in the right basin. The start of the clocked transient and the first op of phase 2 at typical still come from ngspice's transient fallback. Neither gives a figure, as the deck says.

## Run

`signoff sim signoff/chudsm.toml ota_loop --corner typical,slow_cold,fast_hot`, schematic: the phase-2 operating point at typical has its outputs at 0.495 V, and the worst margins are 70.1 degrees differential and 63.9 degrees common mode there.

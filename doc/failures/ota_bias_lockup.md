# OTA bias locked off at slow_cold

## Cause

The sink bias branch of the OTA had a pMOS cascode whose gate came from the pMOS cascode bias, and that bias took its current from the sink bias. At slow_cold the first operating point found both branches off, with the `bias` pin pulled to 0 V and no current anywhere in the OTA.

## Fix

The nMOS that sinks the pMOS cascode bias is driven from its own uncascoded pMOS mirror and diode, which conduct as soon as the `bias` pin is pulled low.

## Run

Clocked transient of `ota` on `cgm_bias` at slow_cold, schematic: tail current 0 uA before, 63 uA after.

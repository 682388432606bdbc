# A deck parameter named last stopped the transient

## Cause

The first cut of the `step` and `int1_settle` decks set their stop time with `.param last = ...` and `.tran 0.2n {last}`. ngspice did not substitute the parameter and stopped with "TSTOP is invalid, must be greater than zero". `.csparam` of the same name failed the same way.

## Fix

We renamed the parameter to `finish`. Both decks start.

## Run

A first run of the `step` deck at typical, outside the project benches, on the schematic.

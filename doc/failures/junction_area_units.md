# Switched-capacitor CMFB frozen

## Cause

The first netlist gave the junction areas with the suffix u (for example as=0.34u), which is 0.34e-6 square metres instead of 0.34 square micrometres. Every switch then carried a junction of several hundred thousand square micrometres, the CMFB capacitor plates did not move within a phase and the output common mode settled at 0.09 V.

## Fix

Areas are written in square micrometres with the suffix p (as=0.34p) and perimeters with u.

## Run

Clocked transient of `ota` on `cgm_bias` at typical, schematic: output common mode 0.09 V before, within 2 mV of 0.5 V after.

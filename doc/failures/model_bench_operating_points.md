# Operating points of the model bench's held decks

## Cause

Two of the model bench's decks hold the switched-capacitor CMFB at the level found in a clocked
transient and then solve operating points. After the CMFB-controlled sources went to L of 1 um,
the `.noise` deck's held operating point at typical failed its direct solve and every stepping
method, and ngspice's transient fallback left the outputs 90 mV apart and the summing nodes 0.12 V
high, so the bench stopped on its own check. The OTA transfer deck at slow_cold had the same
weakness in its DC sweep: 90 sweep points fell back to a transient, which took 15 minutes and
moved the clipped outputs by up to 28 mV.

## Fix

- Both decks raise ngspice's iteration limits (`itl1=500` for the held operating point, and
  `itl2=500` as well for the sweep). Every point then converged directly.
- The transfer deck now fails when any operating point after the clocked transient falls back to
  a transient, as the noise deck already did.

## Runs

`signoff sim signoff/chudsm.toml model --corner typical,slow_cold,fast_hot --samples 0`, before and
after the fix, extracted OTA, and the CI run of commit 75fe7c6.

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

## The OTA's second cut

With the second cut's larger booster devices the `.noise` deck's held operating point at typical
failed its direct solve, every stepping method and its transient fallback check again (`make
model` equivalent on the second cut's circuits, `signoff sim signoff/chudsm.toml model --corner
typical,slow_cold,fast_hot --samples 0`, extracted OTA). The deck now starts the fold nodes at
0.19 V and the booster outputs at 0.52 V with nodesets, and the solve converges directly at the
three corners. The same circuits gave the same noise terms at fast_hot with and without the
nodesets (-85.79 dBFS in band).

The `step` bench, which solved an operating point at zero supply before its transient, failed at
slow_cold on the second cut (CI run of commit e8e29c7): every stepping method and the transient
fallback stopped with a time step too small. It now starts from every node at zero without an
operating point, as the `modulator` deck does. In the CI run of commit 76c658c its row figure
read 0.0059 V at slow_cold, 0.0092 V at typical and 0.0042 V at fast_hot.

# OTA gain below 50 dB at fast_hot

## Cause

The nMOS devices of the kit give an intrinsic gain of only 13 to 25 at L of 0.5 um to 1 um and 0.2 V drain voltage, so a folded cascode with one nMOS cascode reached 45 dB. With a stacked nMOS cascode the gain rose to 59 dB at typical but stayed at 44 dB at fast_hot, because three nMOS devices and the input pair shared too little voltage there.

## Fix

- The input pair bulk is on vdd. The body effect lifts the tail by about 0.1 V and the pair leaves triode at fast_hot (2 dB).
- The main nMOS cascode is L = 0.75 um, and the nMOS stack is twice as wide as first drawn, so its devices sit nearer weak inversion at fast_hot.
- The cascode gates come from dense diodes rather than resistors, so OTA2 at a third of the current keeps its sink out of deep triode.

## Run

`ota_ac` at fast_hot, schematic: 44.2 dB first, 53.2 dB after the changes. The gain at 0.14 V per side stays low at fast_hot (41.5 dB) because the low side of the swing is 0.36 V against about 0.45 V for three saturated nMOS devices.

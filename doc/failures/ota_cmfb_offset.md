# Output common mode off by 10 to 27 mV

## Cause

The switched-capacitor CMFB sets the output common mode only as well as the pMOS sources carry the sink current less the input current when `cmfb` sits at its reference. We met three errors:

- With the bias diode as reference, the mirror errors of the sinks and of the tail (drain voltages that differ from their diodes) put the output common mode at 0.41 V at typical.
- At fast_hot the nMOS gate voltage is about 0.16 V, below what the cascoded sink diode needs, so the replica ran in triode and the common mode fell by 14 mV.
- CMFB switches of 1 um and 2 um injected enough charge into the 150 fF sense capacitors to move the common mode between the phases by 6 mV to 12 mV.

## Fix

- The CMFB refers to the gate of a one-eighteenth copy of one output branch (tail finger, source, cascodes and sink with the same gates), so the reference moves with every mirror error.
- The CMFB switches are 0.3 um nMOS and 0.6 um pMOS at L = 0.5 um, and the sense capacitors are 200 fF.
- The pMOS sources are wholly under common-mode control, which triples the common-mode transconductance.

## Run

`ota_ac` and `ota_loop` at all three corners, schematic: OTA2 at 0.518 V at typical and OTA1 at 0.485 V at fast_hot before, every case within 6 mV of 0.5 V after.

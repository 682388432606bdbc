# Peak SNDR 77.8 dB at fast_hot from OTA flicker noise

## Cause

The first run of the `model` bench at the three corners (commit 45e97f4, extracted OTA) gave a
peak SNDR of 79.8 dB at typical, 80.8 dB at slow_cold and 77.8 dB at fast_hot, 0.2 dB under the
specification's 78 dB. At fast_hot the largest in-band term was the first integrator's own noise
below 20 kHz, -83.1 dBFS, against -86.8 dBFS of quantization noise and distortion, -88.4 dBFS of
aliased wideband noise and -94.5 dBFS of sampling kT/C. That in-band term is flicker noise, with a
corner of about 490 kHz in the `.noise` estimate. The CMFB-controlled pMOS sources `xmsp` and
`xmsn` (40 um by 0.5 um) gave 32% of it, the input pair 27%, the boosters' mirror and follower
sources 21% and the nMOS sinks 6%.

## Fix

The sources went to 80 um by 1 um, the same W/L, so their current, gm and saturation voltage stay
and their flicker noise falls to a quarter. The replica source `xmrs` followed at 4.44 um by 1 um.
We left the input pair at L of 0.5 um, because a longer pair loads the summing nodes and the fold
nodes, where the phase margin has 5.5 degrees to spare.

With the fix the `model` bench gave 80.1 dB at typical and 78.3 dB at fast_hot. A later fix of the OTA transfer sweep's iteration limits moved these to 80.4 dB and 78.7 dB (datasheet). The
control net now carries four times the gate load, so the common mode settles more slowly after
start-up. At ff, 1.08 V and 125 C the settling bench's warm-up of 16 fast clocks then left the
summing nodes 44 mV off VREFN, and it now runs 32.

## Runs

`signoff sim signoff/chudsm.toml model --corner typical,slow_cold,fast_hot --samples 0`, before
(commit 45e97f4) and after the change, extracted OTA. The OTA benches (`ota_ac`, `ota_loop`,
`int1_settle`, `step`) were rerun at the three corners after the change, and `signoff run
signoff/ota.toml` passed with the new layout.

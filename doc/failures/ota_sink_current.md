# OTA sinks carried less than the tail

## Cause

The nMOS sinks `xmskp` and `xmskn` were mirrored from `xmpn` at 1.76 times half the tail, 79 uA by
ratio and 82.6 uA in simulation against a tail of 92 uA at typical (OTA2 27.5 uA against 30 uA). On
a large phase-2 step the input pair is fully steered, so one fold node receives the whole tail. With
a sink smaller than the tail that side's nMOS cascode turned off, the fold node rose, the booster
drove its output down until its input device was in triode, and on recovery the fold node
undershot and the sink left saturation. The dead time grows with the step, so its charge error is
nonlinear in the step.

## Fix

- The sinks are 22 fingers of 6 um by 2 um at the replica's density (they were 18), so they carry
  1.09 to 1.10 times the tail at every corner (100.9, 68.9 and 168 uA against 92.4, 63.5 and
  153 uA at typical, slow_cold and fast_hot, schematic operating point). A fully steered pair leaves
  its cascode about 9 uA at typical.
- The pMOS sources carry the rest, 0.6 of the tail. They are split in two: `xmsfp` and `xmsfn`,
  fixed from the bias at L of 2 um, and `xmsp` and `xmsn`, CMFB-controlled, kept at 80 um by 1 um.
  A larger controlled source leaks more gate current into the `model` bench's 100 Mohm CMFB hold,
  and the noise deck's check of the hold's common mode (5 mV) failed at fast_hot with a controlled
  source of 128 um by 1 um (7.5 mV).
- The pMOS cascodes `xmcpp` and `xmcpn` are 160 um by 1 um for the larger source current and more
  output resistance.
- The CMFB replica is one twenty-second of a branch, with its own fixed and controlled sources. Its
  fixed source `xmrfs` is one narrow finger against the main source's 10 um fingers, and at its
  ratio of 3.64 um the output common mode sat 10 mV low. At 3.3 um the common mode is centred: it
  runs from 10 mV lower at ff, 1.32 V and -40 C to 8 mV higher at ff, 1.32 V and 125 C, and
  `ota_loop` reads 0.4905 and 0.5077 V there in the worst OTA and phase, within its 10 mV check
  with 0.5 mV to spare at -40 C (CI run of commit 76c658c, extracted OTA). 3.2 um put fast_hot over the check and
  3.4 um the cold corner.

The two OTAs draw about 50 uA more at typical (schematic operating point of the bias and both OTAs,
305.6 uA before and 356.8 uA after).

## Runs

`int1_settle` prints the fold nodes' highest and lowest level and the booster outputs' lowest level
from the first to the last measured step (±0.6 V and ±0.3 V a side from I1 at +0.14 V). The second
cut's rows are from the CI run of commit 76c658c (extracted OTA), the first cut's from the deck run
by hand on its schematic:

| Figure | slow_cold | typical | fast_hot |
|---|---|---|---|
| fold node highest (V), first cut, schematic | 0.338 | 0.351 | 0.406 |
| fold node lowest (V), first cut, schematic | 0.034 | 0.095 | 0.143 |
| booster output lowest (V), first cut, schematic | 0.292 | 0.372 | 0.419 |
| fold node highest (V), second cut, extracted | 0.229 | 0.256 | 0.312 |
| fold node lowest (V), second cut, extracted | 0.099 | 0.122 | 0.152 |
| booster output lowest (V), second cut, extracted | 0.505 | 0.497 | 0.493 |

At slow_cold, where the booster has about 0.65 of its typical current, the fold node now stays
within 0.23 V and 0.10 V through the largest step, so the sink stays in saturation and the cascode
stays on, and the booster output stays near its rest level of about 0.5 V. The project rows
`int1_fold_high`, `int1_fold_low` and `int1_booster_low` hold these levels at every corner.

The planted fault `ota_sinks_below_tail` draws `xmpn` at 3.6 um, so the sinks carry 0.88 of the tail
again. In a copy of commit 0c51b6c with the fault, extracted, `int1_settle` at typical gave a fold node highest of
0.305 V, lowest of 0.106 V and a booster output lowest of 0.427 V, so the row
`int1_booster_low_typical` (0.45 V) catches it while the fold rows do not.

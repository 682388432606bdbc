# Peak SNDR margin at fast_hot

## Cause

The project's row `sndr_margin` holds the model's peak SNDR, averaged over eight seeds, to 80 dB at
every corner, 2 dB over the specification's 78 dB. On the first cut it read 78.36 dB at fast_hot
(note on the model's seeds). The largest term of the noise budget there was the first integrator's
in-band flicker noise, -84.4 dBFS, next to the quantization noise and distortion of the loop.

## Breakdown

Each device's part of the first integrator's in-band noise at fast_hot, from the `model` bench's
noise deck (`.noise` estimate, the first cut's schematic run by hand, and the second cut's extracted
OTA on the circuits of commit 0c51b6c):

| Devices | first cut | second cut |
|---|---|---|
| input pair | 30% | 52% |
| nMOS sinks | 6% | 13% |
| CMFB-controlled pMOS sources | 9% | 13% |
| booster mirrors and loads | 21% | 10% |
| booster inputs and references | 13% | 7% |
| booster followers and their sources | 21% | 2% |
| fixed pMOS sources | | 3% |

The boosters' small devices gave 54% on the first cut. Their noise sets the fold node, and reaches
the output current through the fold node's conductance, about 87 uS at fast_hot.

## Attempts

Peak SNDR and noise terms at fast_hot, `signoff sim signoff/chudsm.toml model --corner fast_hot
--samples 0` (model, with its block simulations on the extracted OTA unless the row says
schematic). The first four were made before the bench averaged over seeds, so they give seed 1 or
the terms alone.

| # | Change | Peak (dB) | In band | Wideband | Quantization |
|---|---|---|---|---|---|
| 0 | first cut | 78.36 | -84.41 | -88.38 | -86.16 |
| 1 | sinks at 1.1 of the tail, split sources, boosters without capacitors, follower sources at L of 2 um | 77.86, seed 1 | -84.30 | -85.87 | -84.42 |
| 2 | 1 with controlled sources of 128 um by 1 um | no figure, the noise deck's hold check failed | | | |
| 3 | 1 with booster devices at 4 um by 2 um, schematic | | -85.46 | -85.51 | |
| 4 | 3 with the input pair at L of 0.75 um, schematic | | -84.62 | -84.56 | |
| 5 | sinks and sources of 1 and follower sources at L of 2 um, booster capacitors kept | 78.07 | -84.01 | -87.48 | -85.80 |
| 6 | 5 with booster devices at 4 um by 2 um and followers at 10 um by 1 um | 78.70 | -85.68 | -87.48 | -85.30 |
| 7 | 6 with followers at 40 um by 1 um and pMOS cascodes at 160 um by 1 um, the second cut | 78.70 | -85.79 | -87.31 | -85.35 |

Noise terms are in dBFS. Peaks 5 to 7 are averaged over seeds 1 to 8. Attempt 7 is commit 0c51b6c,
and attempts 5 and 6 were working copies before it. Over seeds 9 to 16 they read
78.13, 78.65 and 78.61 dB.

- Attempt 1 took the followers' sources from 12% to under 1%, but the larger sink and source
  currents and the faster booster gave the rest back, and the aliased wideband term rose by 2.5 dB
  (note on the booster bandwidth).
- Attempt 4 made it worse. A longer pair has less gm, so every other device's noise referred to the
  input grows.
- Attempt 5 mends the sinks alone, and the larger sink and source currents cost 0.3 dB.
- Attempt 6 gives the booster devices four times their area and a quarter of their flicker noise.
  The followers' smaller shift in attempt 7 keeps OTA2's booster input saturated at fast_hot, and
  the longer pMOS cascodes raise the output resistance. The OTA2 gain in the model rose from 54.2 to
  56.8 dB and the OTA1 gain from 64.4 to 68.1 dB at fast_hot.
- A run of attempt 7 whose noise deck had no nodesets gave 78.83 dB. Its input noise differed by
  0.004%, and the loop's bits then differ, so the 0.13 dB between the two runs is the estimate's own
  spread.

## Result

80 dB at fast_hot is out of reach in this cell. The second cut reads 78.80 dB there (seeds 1 to 8),
80.36 dB at typical and 81.48 dB at slow_cold in the CI run of commit 76c658c, after its replica's
fixed source was trimmed (note on the OTA sinks). The in-band total at the -2.5 dBFS peak is about
-81.2 dBFS, and 80 dB needs -82.5 dBFS. With every device but the input pair silent the in-band term
would fall by 2.8 dB and the peak rise to about 79.4 dB, so 80 dB needs both the pair's own flicker
noise gone and a lower quantization floor. The pair's flicker needs a chopped first integrator, and
a lower quantization floor a higher loop order, a multi-bit quantizer or a higher oversampling
ratio, all changes of the architecture.

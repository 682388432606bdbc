# Cascode boosters slower than the loop

## Cause

Each nMOS cascode's booster carries a 0.25 pF capacitor on its output. Its comment said that the
capacitor puts the booster's unity gain under the amplifier's crossing. The rule for gain boosting
is the opposite: the booster loop's unity gain must lie above the main loop's closed-loop bandwidth
in the integrating phase and below the fold-node pole, or a slow pole-zero doublet is left in the
settling. The model bench's fitted time constant of the first integrator (7.1 ns on the first cut,
9.5 ns now at fast_hot) is that doublet, not the amplifier's own pole.

## Measurement

`benches/ota_loop.sp` measures the booster loops in phase 2 for each booster of both OTAs:

- A current is injected into the booster output, and the impedance there is taken with the loop
  free and with the booster input (the follower output) held by a 1 F capacitor. The return ratio
  is their ratio less one, as the bench already does for the common-mode loop. The hold also loads
  the fold node with the follower's gate, which the estimate neglects.
- The main loop's closed-loop bandwidth is the -3 dB frequency of T/(1 + T) of the differential
  loop gain that the bench measures for the phase margin.
- Figures: `booster_<ota>_<side>_mhz`, `booster_pm_<ota>_<side>_deg`,
  `closed_loop_bandwidth_<ota>_mhz`, `booster_ratio_ota1`, `booster_ratio_ota2`, and the worse of
  both OTAs as `booster_ratio` and `booster_pm_deg`, held by the rows `booster_bandwidth` (at least
  1) and `booster_loop_pm` (at least 45 deg).

## Attempt to meet the rule

A trial cut without the capacitors, with cascodes of 30 um by 0.5 um for a smaller gate load and
wider followers, put the OTA1 booster at 1.0 to 2.1 times its loop bandwidth on the schematic. It
did not serve:

- OTA2 reached only 0.48 to 1.02 on the schematic. Its booster has a third of OTA1's current, so its
  gm and its fold-node pole are a third to a half of OTA1's, while its closed-loop bandwidth with
  Ci2 of 0.8 pF is 43 to 56 MHz. Between that and its fold-node pole there is no room for the
  booster in this cell.
- The drawn OTA put about 53 fF of wiring on each booster output (19 fF of it to `replica_fold`),
  which halved the crossing: 0.31 to 0.81 for OTA1 and OTA2 at the three corners and at ff, 1.32 V
  and -40 C.
- The booster then passes its own noise over a wide band, and the sampled, aliased noise of the
  first integrator rose by 2.5 dB at fast_hot. The model bench gave 77.9 dB there with seed 1,
  under the specification's 78 dB (note on the SNDR margin at fast_hot).

The second cut therefore keeps the capacitors, and the rule stands unmet in the open items.

## Second cut

`signoff sim signoff/chudsm.toml ota_loop --corner typical,slow_cold,fast_hot --samples 0` on the
circuits of commit 0c51b6c, extracted OTA of the second cut before its replica's fixed source was
trimmed. The CI run of commit 76c658c gives the same ratios and margins to the printed digits
(datasheet, section Results):

| Figure | slow_cold | typical | fast_hot |
|---|---|---|---|
| OTA1 booster crossing (MHz) | 13.8 | 14.2 | 13.4 |
| OTA2 booster crossing (MHz) | 6.9 | 7.1 | 5.8 |
| OTA1, OTA2 closed-loop bandwidth, phase 2 (MHz) | 54.9, 42.8 | 66.5, 48.7 | 81.2, 55.7 |
| booster ratio OTA1, OTA2 | 0.25, 0.16 | 0.21, 0.15 | 0.17, 0.10 |
| booster loop phase margin, worst (deg) | 71.1 | 70.8 | 73.0 |
| differential loop phase margin, worst (deg) | 66.6 | 65.7 | 65.7 |
| common-mode loop phase margin, worst (deg) | 73.9 | 73.1 | 73.8 |

The doublet costs little of the settling figure. The first integrator settles to 0.0083% at
slow_cold and its charge is linear to 0.02% (`int1_settle`, CI run of commit 76c658c), because the doublet's slow part is
about the output change over β·A0 with the booster frozen, a few tenths of a percent that decay
within the phase. OTA2's booster is slower still, and the second integrator's settling bench sees
its doublet: 0.12%, 0.19% and 0.044% at typical, slow_cold and fast_hot, the larger on the small
steps (`int2_settle`, CI run of commit 76c658c, extracted OTA), against 0.007% to 0.013% with the first cut's smaller booster
devices and the project row's 1%. Its effect on the loop's linearity is left to the clock-by-clock
reading of the transistor loop.

# OTA gain falls to 41.5 dB at the swing at fast_hot

## Cause

At fast_hot the first OTA kept 53.2 dB at its output common mode but gave 41.5 dB with its outputs at 0.14 V a side, the swing of I1 at -3 dBFS. The low output then sits at 0.36 V, and the folded cascode stacked three nMOS devices below it (sink, lower cascode, upper cascode). At 125 C the kit's nMOS devices saturate only above about 0.15 to 0.16 V drain voltage whatever their width, so the stack needs about 0.46 V, and the upper cascode fell into triode (0.05 V across it). The output common mode of OTA1 cannot move up, because Cd2 samples I1 in phase 1 and takes the references in phase 2, and any difference between the two common modes is charge that the second stage's summing nodes integrate.

## Attempts

Each attempt is the `ota_ac` deck at the three corners, run outside the project's benches on an edited copy of the OTA, schematic. Figures are the gain at the output common mode and at the swing, at fast_hot.

| Attempt | Change | Common mode | Swing |
|---|---|---|---|
| 1 | stacked cascode kept, sinks 360 um wide, output branch current cut by a quarter | 53.1 dB | 41.6 dB |
| 2 | one nMOS cascode, sinks at L of 2 um | 48.4 dB | 47.0 dB |
| 2 | one nMOS cascode, sinks of 1440 um at L of 8 um, cascode at L of 1.5 um | 52.9 dB | 50.1 dB |
| 3 | one nMOS cascode whose gate a booster drives (now in `ota`) | 63.8 dB | 56.4 dB |

Attempt 2 lost gain at the common mode, because with two devices the sink works at 0.2 V and its output resistance is poor even at L of 8 um, and its largest form put 2 pF on the fold nodes.

## Fix

- Each nMOS cascode has its gate driven by a booster. A pMOS follower lifts the fold node by about 0.45 V into the range of an nMOS pair with a pMOS mirror load, which compares it with the drain of the sink replica (`nbias_mid`, lifted by a matched follower). Only two nMOS devices stand under the output.
- The fold level comes from the dense diode `xmne` against the cascode-density `xmnbc`. It is 0.15 V at slow_cold and 0.2 V at fast_hot. A first reference from the bias current through a poly resistor scaled with the OTA current, so in OTA2 (a third of the current) its sinks ran in triode and the output common mode fell by 40 mV at fast_hot.
- The sinks carry 1.76 times half the tail. At 1.36 times the cascodes carried too little current, their gm fell, and the phase margin of phase 1 fell to 47 degrees.
- A 0.25 pF cap_cmim on each booster output keeps the booster's unity gain under the amplifier's crossing. Without it the phase margin of phase 1 was 47 to 58 degrees, and a faster booster (10 uA) gave 41 to 49 degrees. With 0.5 pF the slower booster left 0.125% of settling error at slow_cold.

## Run

`signoff sim signoff/chudsm.toml ota_ac ota_loop int1_settle step --corner typical,slow_cold,fast_hot` on the schematic at the commit that brought the booster.

| Figure | slow_cold | typical | fast_hot |
|---|---|---|---|
| gain at the common mode (dB) | 71.4 | 70.8 | 63.8 |
| gain at 0.14 V a side (dB) | 70.6 | 70.0 | 56.4 |
| worst differential phase margin (deg) | 72.0 | 70.1 | 69.0 |
| worst common-mode phase margin (deg) | 64.0 | 63.9 | 65.3 |
| first-integrator settling error (%) | 0.0058 | 0.0097 | 0.0045 |

# chudsm datasheet

chudsm is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator on IHP SG13G2 1.2 V devices. It converts a 20 kHz band at an oversampling ratio of 128 from a 5.12 MHz clock and delivers one bit a clock. Full scale is ±0.6 V differential, set by the references VREFP = 0.8 V and VREFN = 0.2 V that the chip supplies. Both integrators use a pMOS-input folded-cascode OTA with a switched-capacitor CMFB, biased by a self-biased constant-gm reference with a start-up circuit, so that the input-pair gm and with it the settling stay steady from -40 to 125 C and from 1.08 to 1.32 V.

Every block is transistors on the kit's devices (sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd). The first OTA with its CMFB is drawn, and every bench simulates its extracted netlist (capacitance only) for both OTAs. The other blocks are schematics with junction areas and estimated wire loads. The Python model that gives the SNDR is not built yet.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | supply of every block |
| vss | supply | 0 V | ground and substrate |
| clk | input | CMOS, 5.12 MHz, 50% duty | master clock |
| inp, inn | input | 0.5 V common mode, ±0.3 V a side at full scale | differential input, sampled on Cs1 through transmission gates |
| vrefp | input | 0.8 V | upper reference, also the top of the CMFB reference |
| vrefn | input | 0.2 V | lower reference and the level of the OTA summing nodes |
| bit | output | CMOS | modulator output, valid from about 1 ns after φ1 rises until the next rising φ1 |

The references each need about 10 Ω and 1 nF of decoupling, as in the benches. The input source may have up to 1 kΩ a side.

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -40 to 125 C |
| Process | ss to ff (the kit's corners, with resistor and capacitor corners to match) |
| Clock | 5.12 MHz |
| Input common mode | 0.5 V |

## Loop

The loop keeps the cascade-of-integrators feedback form of Boser and Wooley ("The design of sigma-delta modulation analog-to-digital converters", IEEE Journal of Solid-State Circuits, December 1988), with two delaying integrators and a comparator. The noise transfer function is (1 - z⁻¹)².

| Coefficient | Published | chudsm | Capacitors (units a side) |
|---|---|---|---|
| input and DAC into I1 | 0.5 | 0.15 | Cs1 / Ci1 = 6 / 40 units of 250 fF |
| I1 into I2 | 0.5 | 0.5 | (Cs2 + Cd2) / Ci2 = (7 + 3) / 20 units of 40 fF |
| DAC into I2 | 0.5 | 0.15 | Cd2 / Ci2 = 3 / 20 units of 40 fF |

These changes from the published form were made for the 1.2 V devices:

- The states are scaled to I1 = 0.15·x1 and I2 = 0.075·x2. At 1.08 V, and at 125 C where the constant-gm bias raises every Vdsat, a folded cascode swings only about ±0.2 V a side, and the unscaled states would need more. The bit stream does not change, because only the sign of I2 is used.
- The second stage has its own DAC capacitor Cd2, because the DAC gain into I2 (0.15) differs from the gain of I1 into I2 (0.5) once the states are scaled.
- Cd2 samples I1 in phase 1 along with Cs2, so its plates are driven at a 0.5 V common mode in both phases. This ties the second stage's summing nodes to VREFN. With a reset of Cd2 by shorting its plates they drifted by 0.16 V (see the note on the second integrator's summing nodes).
- The OTA summing nodes sit at VREFN and the outputs at 0.5 V, so that every switch conducts at 1.08 V and -40 C without clock boosting. The input pairs are therefore pMOS.

## Timing

The clock generator makes two non-overlapping phases of about 95 ns from clk, each with a delayed copy for bottom-plate sampling, and the complements for the transmission gates.

| Phase | First integrator | Second integrator | Comparator |
|---|---|---|---|
| φ1 | Cs1 samples the input | Cs2 and Cd2 sample I1 | strobed as φ1 rises, the SR latch holds the bit |
| φ2 | Cs1 takes VREFP or VREFN by the bit and moves its charge into Ci1 | Cs2 plates shorted, Cd2 to VREFP or VREFN by the bit, charge into Ci2 | precharged |

The gap between the phases is 2.3 to 3.7 ns, and each delayed phase ends 1.2 to 2.2 ns after its own phase (`clock_gen` bench, from fast_hot to slow_cold).

## Blocks

| Cell | Content | Current |
|---|---|---|
| `cgm_bias` | beta-multiplier with its rppd resistor in the source of a 4:1 pMOS pair, cascoded mirrors, a start-up device that conducts only while the core carries no current, outputs of 7.5 uA for OTA1 and 2.5 uA for OTA2 | 7.7 uA at its OTA1 output (`startup` bench) |
| `ota` | pMOS-input folded cascode whose nMOS cascodes are gain-boosted, switched-capacitor CMFB referred to a replica of one output branch | tail of 90 uA in OTA1 and 30 uA in OTA2, by design |
| `comparator` | StrongARM with nMOS inputs of L = 0.5 um, two buffer inverters and a NAND SR latch | 0.63 uA (`comparator` bench) |
| `clock_gen` | cross-coupled NAND generator with release senses on the delayed phases, poly RC delays, drivers for 0.5 pF | 13.1 uA (`clock_gen` bench, estimated loads) |
| `dac_drive` | NAND gates of the bit and φ2d that steer the reference switches of both integrators | 2.0 uA (`comparator` bench) |

Currents are at typical. The whole modulator draws 283 uA at typical (`modulator` bench).

The integrators (`integrator1`, `integrator2`) and the top level (`chudsm`) are non-leaf files that the benches include. The switch sizes and their on-resistance over the corners are in the switch note.

## Layout

The first OTA with its CMFB is drawn by `layout/ota.py` with the kit's PCells and takes 96.8 um by 199.9 um (19,355 um²). The input pair is one row of 18 fingers in ABBA order, the sinks and nMOS cascodes are folded into two rows with the sides exchanged, the pMOS sources, cascodes and tail are interdigitated, every array has dummies at its ends, and the CMFB capacitors, switches and boosters are mirrored between the outputs. Every row has a substrate or well tie strip. The CMFB summing nets are shielded by vss straps, because unequal coupling to the reference plates moved the output common mode by 20 mV in the first extraction (`ota_open_loop`, extracted, note on the drawn OTA's common mode).

![OTA layout](ota_layout.png)

## Results

Every figure is from the CI run of commit 69fcd7b, with the first OTA extracted and the other blocks as schematics. slow_cold is ss, 1.08 V and -40 C, and fast_hot is ff, 1.32 V and 125 C.

| Figure | Bench | Limit | slow_cold | typical | fast_hot |
|---|---|---|---|---|---|
| OTA DC gain (dB) | `ota_ac` | ≥ 50 | 71.5 | 70.8 | 63.8 |
| OTA gain at ±0.14 V a side (dB) | `ota_ac` | ≥ 50 | 70.7 | 70.0 | 56.4 |
| drawn OTA alone, bias pin at 7.5 uA (dB) | `ota_open_loop` | ≥ 50 | 70.3 | 70.9 | 60.0 |
| first-integrator settling error (%) | `int1_settle` | ≤ 0.1 | 0.0012 | 0.0002 | 0.0007 |
| first-integrator charge nonlinearity (%) | `int1_settle` | ≤ 0.1 | 0.0041 | 0.013 | 0.023 |
| settling bench null run (%) | `int1_settle_null` | ≤ 0.01 | | 0.00008 | |
| differential phase margin, worst OTA and phase (deg) | `ota_loop` | ≥ 60 | 66.8 | 65.8 | 65.5 |
| common-mode phase margin, worst OTA and phase (deg) | `ota_loop` | ≥ 45 | 72.3 | 71.0 | 72.4 |
| input-pair gm drift over temperature and supply (%) | `gm_drift` | ≤ 15 | 2.9 | 3.2 | 4.3 |
| bias error 5 us after 1.08 V (%) | `startup` | ≤ 1 | 0.00004 | 0 | 0.0002 |
| start-up current against the core (%) | `startup` | ≤ 1 | 0.0000 | 0.0000 | 0.0004 |
| comparator resolve time for 1 mV (ns) | `comparator` | ≤ 20 | 1.13 | 0.65 | 0.47 |
| clock clear gap (ns) | `clock_gen` | ≥ 0.3 | 0.82 | 0.63 | 0.60 |
| clock edges into 0.5 pF (ns) | `clock_gen` | ≤ 1.5 | 1.20 | 0.82 | 0.77 |
| second-stage summing common mode off VREFN (V) | `step` | ≤ 0.05 | 0.0097 | 0.013 | 0.011 |
| peak I1 after a step to 0.7 of full scale (V, differential) | `step` | | 0.25 | 0.25 | 0.22 |
| peak I2 after a step to 0.7 of full scale (V, differential) | `step` | | 0.20 | 0.20 | 0.14 |

The same run kept four cases of the crossings as rows: charge nonlinearity 0.029% at ss, 1.32 V and -40 C, settling error 0.0004% at ff, 1.08 V and 125 C, and phase margins of 64.3 deg differential and 70.7 deg common mode at ff, 1.32 V and -40 C. The other crossings are in the note on the crossings (schematic, before the mends).

The whole modulator at 0.25 of full scale (`modulator` bench, 240 clocks, the first 40 discarded):

| Figure | Limit | slow_cold | typical | fast_hot |
|---|---|---|---|---|
| bit density, nominal | 0.605 to 0.645 | 0.625 | 0.625 | 0.625 |
| bit density, 5 mismatch samples | 0.605 to 0.645 | 0.625 | 0.625 to 0.63 | 0.625 to 0.63 |
| supply current (uA), nominal | ≤ 400 at typical | 218 | 315 | 521 |
| supply current (uA), 5 mismatch samples | | 203 to 243 | 300 to 343 | 506 to 553 |
| RMS of I1 at the end of φ1 (mV, differential), nominal | | 76.2 | 75.2 | 76.2 |

These are the 18 runs of the CI run, with the offsets untrimmed. The specification bounds the supply current at typical only. At fast_hot it is 521 uA, because the constant-gm bias raises every current there to hold the input-pair gm. The DC transfer from -0.7 to +0.7 of full scale is in the note on the DC transfer.

The ideal density is 0.625. Peak SNDR, the figure of the specification that the model gives, is not computed yet.

# chudsm datasheet

chudsm is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator on IHP SG13G2 1.2 V devices. It converts a 20 kHz band at an oversampling ratio of 128 from a 5.12 MHz clock and delivers one bit a clock. Full scale is ±0.6 V differential, set by the references VREFP = 0.8 V and VREFN = 0.2 V that the chip supplies. Both integrators use a pMOS-input folded-cascode OTA with a switched-capacitor CMFB, biased by a self-biased constant-gm reference with a start-up circuit, so that the input-pair gm and with it the settling stay steady from -40 to 125 C and from 1.08 to 1.32 V.

Every block is transistors on the kit's devices (sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd). The first OTA with its CMFB is drawn, and every bench simulates its extracted netlist (capacitance only) for both OTAs. The other blocks are schematics with junction areas and estimated wire loads. Peak SNDR comes from a Python model of the loop whose parameters are simulated at each corner in the same run.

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

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -40 to 125 C |
| Process | ss to ff (the kit's corners, with resistor and capacitor corners to match) |
| Clock | 5.12 MHz |
| Input common mode | 0.5 V |
| Input | ±0.6 V differential full scale, peak SNDR near -2.5 dBFS |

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
- Cd2 samples I1 in phase 1 along with Cs2, so its plates are driven at a 0.5 V common mode in both phases. This ties the second stage's summing nodes to VREFN. With a reset of Cd2 by shorting its plates they drifted by 0.16 V (note on the second integrator's summing nodes).
- The OTA summing nodes sit at VREFN and the outputs at 0.5 V, so that every switch conducts at 1.08 V and -40 C without clock boosting. The input pairs are therefore pMOS.

## Timing

The clock generator makes two non-overlapping phases of about 95 ns from clk, each with a delayed copy for bottom-plate sampling, and the complements for the transmission gates.

| Phase | First integrator | Second integrator | Comparator |
|---|---|---|---|
| φ1 | Cs1 samples the input | Cs2 and Cd2 sample I1 | strobed as φ1 rises, the SR latch holds the bit |
| φ2 | Cs1 takes VREFP or VREFN by the bit and moves its charge into Ci1 | Cs2 plates shorted, Cd2 to VREFP or VREFN by the bit, charge into Ci2 | precharged |

The gap between the phases is 2.3 to 3.7 ns, and each delayed phase ends 1.2 to 2.2 ns after its own phase (`clock_gen` bench, from fast_hot to slow_cold). The bit of clock n is decided from I2 at the rising edge of φ1 and steers both DACs in the φ2 of the same clock.

## Blocks

| Cell | Content | Current |
|---|---|---|
| `cgm_bias` | beta-multiplier with its rppd resistor in the source of a 4:1 pMOS pair, cascoded mirrors, a start-up device that conducts only while the core carries no current, outputs of 7.5 uA for OTA1 and 2.5 uA for OTA2 | 7.7 uA at its OTA1 output (`startup` bench) |
| `ota` | pMOS-input folded cascode whose nMOS cascodes are gain-boosted, nMOS sinks of 1.1 times the tail so that a fully steered pair leaves both cascodes on, pMOS sources split into a fixed part on the bias and a CMFB-controlled part, switched-capacitor CMFB referred to a replica of one output branch, booster devices sized for low flicker noise | tail of 90 uA in OTA1 and 30 uA in OTA2, sinks of 97 uA and 32 uA, by ratio |
| `comparator` | StrongARM with nMOS inputs of L = 0.5 um, two buffer inverters and a NAND SR latch | 0.63 uA (`comparator` bench) |
| `clock_gen` | cross-coupled NAND generator with release senses on the delayed phases, poly RC delays, drivers for 0.5 pF | 13.1 uA (`clock_gen` bench, estimated loads) |
| `dac_drive` | NAND gates of the bit and φ2d that steer the reference switches of both integrators | 2.0 uA (`comparator` bench) |

Currents are at typical, from the schematic benches named in the table in the CI run of commit 75fe7c6. The integrators (`integrator1`, `integrator2`) and the top level (`chudsm`) are non-leaf files that the benches include. The switch sizes and their on-resistance over the corners are in the switch note.

## Model

The model (`model/`) is the loop written as the charge equations of the two delaying integrators, in numpy. At clock n the comparator decides d[n] = ±1 from I2[n], its offset and its hysteresis. In φ2, I1[n+1] = p1·I1[n] + g1·x (1 + k2·x + k3·x²) with x = u[n] - 0.6 V·d[n], less the part that the first integrator has not settled, and I2[n+1] = p2·I2[n] + g2·(I1[n] - (b2/c2)·0.6 V·d[n]). The leak p and gain g follow from the OTA's DC gain at its present output level, and both outputs are clipped at the OTA's clip level. The `model` bench simulates at the corner, through the kit's models and the netlists of the sign-off:

| Parameter | Source |
|---|---|
| a1, c2 = (Cs2 + Cd2) / Ci2, b2 = Cd2 / Ci2 | unit counts read from `circuits/integrator1.sp` and `circuits/integrator2.sp` |
| unit capacitance (kT/C) | the two cap_cmim units, `.ac` at the corner |
| DC gain against output level, clip level | OTA DC transfer at the OTA1 and OTA2 bias, CMFB held, clip where the incremental gain falls to 10 |
| slew rate, linear time constant, settling window | first integrator on the real clock generator, ±0.6 V and ±0.3 V steps a side from I1 = 0, against the same steps clocked 8 times slower |
| charge nonlinearity k2, k3 | cubic fit of the slow run's I1 change against the step, every step from the same I1, so that no finite-gain leak enters |
| comparator offset and hysteresis | eight comparators under the kit's mismatch models at the corner, seed 1, each with its own input and `dac_drive`; the model takes the copy of largest offset |
| capacitor mismatch | each unit drawn with a relative sigma of 1% over the square root of its area in um², the kit's cap_cmim mismatch model (IHP SG13G2 open PDK, ngspice model library, MIM capacitor mismatch section): 0.078% for the 250 fF unit, 0.196% for the 40 fF unit |
| noise | kT/C of Cs1 in φ1, and `.noise` of the first integrator held in φ2 (noise budget below) |

The bench sweeps a coherent sine (37 cycles in 2^16 clocks, 2.89 kHz) at twelve amplitudes from -12 to -1 dBFS, computes the SNDR in 20 kHz with a Blackman window, and prints the peak. Each seed draws the capacitor mismatch, the input noise and the second-stage noise, in that order, so one seed's peak moves with its draws. With the fast_hot parameters, seeds 1 to 10 each alone give peaks from 77.70 to 79.15 dB, a spread wider than the margin over 78 dB (note on the model's seeds). So the bench runs every amplitude with each of seeds 1 to 16:

- The peak SNDR (`sndr_peak_db`) is the SNDR of the tone's power and the in-band noise power, each averaged over seeds 1 to 8 at each amplitude. Powers are averaged and not decibels, so the figure is the SNDR of the mean noise power.
- The same peak over seeds 9 to 16 is printed beside it (`sndr_peak_check_db`), with the difference of the two (`sndr_seed_spread_db`), so that each run shows the spread of the estimate. The project's row `sndr_margin` asks 80 dB of the averaged peak, 2 dB over the specification's 78 dB, so that a pass has margin beyond that spread.
- The total in-band noise and the quantization noise and distortion of the noise budget (`noise_total_dbfs`, `noise_quantization_dbfs`) are averaged over seeds 1 to 8 at the peak in the same way, the latter from seeds 1 to 8 run again with both noise sources off.
- Peak I1 and I2 are the largest over seeds 1 to 8 at the peak.

All 288 records (12 amplitudes, 16 seeds and 8 seeds without noise) run as one batch, whose clock loop steps numpy arrays over every record with the equations of the single-record loop. A test holds the batch to the single-record loop bit for bit. `sweep.csv` in the bench's folder has the SNDR at each amplitude over seeds 1 to 8, over seeds 9 to 16 and without noise.

The figures in the results tables below are from the CI run of commit 76c658c, on the OTA's second cut. The spread of one seed against the average is in the note on the model's seeds.

![SNDR against input amplitude](sndr_amplitude.png)

The plot is from the run of `make model` on commit 8570a4e (model, extracted OTA), whose bench took seed 1 alone, drawn by `doc/plot_results.py`. The script now also draws the curve over seeds 9 to 16 dashed.

## Results

### Peak SNDR

From the `model` bench in the CI run of commit 76c658c, with the block simulations on the extracted OTA.

| Figure | Limit | slow_cold | typical | fast_hot |
|---|---|---|---|---|
| peak SNDR in 20 kHz, seeds 1 to 8 (dB) | ≥ 78 | 81.48 | 80.36 | 78.80 |
| the same over seeds 9 to 16 (dB) |  | 81.32 | 80.39 | 78.79 |
| amplitude of the peak (dBFS) |  | -3.0 | -3.0 | -2.5 |
| peak I1 and I2 at the peak (V, differential) |  | 0.29, 0.29 | 0.29, 0.28 | 0.29, 0.31 |
| stretch, peak SNDR (dB) | ≥ 84, printed only | 81.48 | 80.36 | 78.80 |
| project margin, peak SNDR (dB) | ≥ 80 | 81.48 | 80.36 | 78.80 |
| OTA1 and OTA2 DC gain in the model (dB) |  | 74.8, 77.4 | 73.4, 74.2 | 68.1, 56.8 |
| OTA1 clip level (V, differential) |  | 0.82 | 0.75 | 0.64 |
| first-integrator slew rate (V/us) and time constant (ns) |  | 27.4, 11.2 | 42.7, 9.6 | 69.4, 9.5 |
| comparator offset, largest of 8 and sigma (mV) |  | 4.0, 2.0 | 4.8, 2.4 | -6.5, 4.0 |
| comparator hysteresis, bound (mV) |  | 0.012 | 0.012 | 0.016 |

The stretch of 84 dB is missed at every corner, and the project's margin of 80 dB at fast_hot (noise budget below, note on the SNDR margin at fast_hot). The comparator's hysteresis is below the simulator's repeatability, so the figure is the bound of the search and not a measurement.

### Figure of merit

FOM = SNDR + 10·log10(bandwidth / power), with the model's peak SNDR and the modulator's supply current from the `modulator` bench of the same CI run (transistors, extracted OTA, clock generator and bias included).

| Figure | slow_cold | typical | fast_hot |
|---|---|---|---|
| supply current (uA) | 255 | 366 | 602 |
| power (uW) | 275 | 440 | 795 |
| FOM (dB) | 160.1 | 156.9 | 152.8 |

### Transistors

Every figure is from the CI run of commit 76c658c, with the first OTA extracted and the other blocks as schematics. slow_cold is ss, 1.08 V and -40 C, and fast_hot is ff, 1.32 V and 125 C.

| Figure | Bench | Limit | slow_cold | typical | fast_hot |
|---|---|---|---|---|---|
| OTA DC gain (dB) | `ota_ac` | ≥ 50 | 74.8 | 73.4 | 68.1 |
| OTA gain at ±0.14 V a side (dB) | `ota_ac` | ≥ 50 | 74.1 | 72.4 | 59.1 |
| OTA output common mode off 0.5 V with the CMFB held (mV) | `ota_ac` | ≤ 10 | 2.8 | 2.8 | 6.5 |
| drawn OTA alone, bias pin at 7.5 uA (dB) | `ota_open_loop` | ≥ 50 | 73.9 | 73.5 | 64.3 |
| first-integrator settling error (%) | `int1_settle` | ≤ 0.1 | 0.0083 | 0.0047 | 0.0006 |
| first-integrator charge nonlinearity (%) | `int1_settle` | ≤ 0.1 | 0.011 | 0.016 | 0.019 |
| fold node highest and lowest through the steps (V) | `int1_settle` | ≤ 0.34, ≥ 0.06 | 0.229, 0.099 | 0.256, 0.122 | 0.312, 0.152 |
| booster output lowest through the steps (V) | `int1_settle` | ≥ 0.45 | 0.505 | 0.497 | 0.493 |
| second-integrator settling error (%) | `int2_settle` | ≤ 1 | 0.185 | 0.121 | 0.044 |
| settling bench null run (%) | `int1_settle_null` | ≤ 0.01 |  | 0.00001 |  |
| differential phase margin, worst OTA and phase (deg) | `ota_loop` | ≥ 60 | 66.6 | 65.7 | 65.7 |
| common-mode phase margin, worst OTA and phase (deg) | `ota_loop` | ≥ 45 | 73.9 | 73.1 | 73.8 |
| booster crossing over closed-loop bandwidth, worse OTA | `ota_loop` | ≥ 1 | 0.16 | 0.15 | 0.10 |
| booster loop phase margin, worst (deg) | `ota_loop` | ≥ 45 | 71.1 | 70.8 | 73.0 |
| input-pair gm drift over temperature and supply (%) | `gm_drift` | ≤ 15 | 2.8 | 3.4 | 5.0 |
| bias error 5 us after 1.08 V (%) | `startup` | ≤ 1 | 0.00004 | 0.00000 | 0.00024 |
| start-up current against the core (%) | `startup` | ≤ 1 | 0.0000 | 0.0000 | 0.0004 |
| comparator resolve time for 1 mV (ns) | `comparator` | ≤ 20 | 1.13 | 0.65 | 0.47 |
| clock clear gap (ns) | `clock_gen` | ≥ 0.3 | 0.82 | 0.63 | 0.60 |
| clock edges into 0.5 pF (ns) | `clock_gen` | ≤ 1.5 | 1.20 | 0.82 | 0.77 |
| second-stage summing common mode off VREFN (V) | `step` | ≤ 0.05 | 0.0059 | 0.0092 | 0.0042 |
| peak I1 after a step to 0.7 of full scale (V, differential) | `step` |  | 0.22 | 0.23 | 0.23 |
| peak I2 after a step to 0.7 of full scale (V, differential) | `step` |  | 0.14 | 0.17 | 0.13 |

The same run kept four cases of the crossings as rows: charge nonlinearity 0.039% at ss, 1.32 V and -40 C, settling error 0.013% at ff, 1.08 V and 125 C, and phase margins of 64.0 deg differential and 74.1 deg common mode at ff, 1.32 V and -40 C. The other crossings are in the note on the crossings.

The whole modulator at 0.25 of full scale (`modulator` bench, 240 clocks, the first 40 discarded):

| Figure | Limit | slow_cold | typical | fast_hot |
|---|---|---|---|---|
| bit density, nominal | 0.605 to 0.645 | 0.625 | 0.625 | 0.625 |
| bit density, 5 mismatch samples | 0.605 to 0.645 | 0.625 | 0.625 | 0.620 to 0.625 |
| supply current (uA), nominal | ≤ 400 at typical | 255 | 366 | 602 |
| supply current (uA), 5 mismatch samples |  | 241 to 260 | 352 to 372 | 589 to 610 |
| RMS of I1 at the end of φ1 (mV, differential), nominal |  | 73.6 | 75.8 | 74.8 |
| largest Newton iterate (V), nominal and samples | ≤ 3 | 1.44 | 2.07 | 2.34 |
| points a clock, nominal and samples |  | 439 to 444 | 378 to 381 | 350 to 357 |

These are the 18 runs of the CI run, with the offsets untrimmed. Each starts from every node at zero as the supply ramps, with no operating point (note on the modulator's time-step stops). The specification bounds the supply current at typical only. At fast_hot it is 602 uA, because the constant-gm bias raises every current there to hold the input-pair gm. The DC transfer from -0.7 to +0.7 of full scale is in the note on the DC transfer. The ideal density is 0.625.

### Model against transistors

The `modulator` bench replays its own bit stream from clock 40 through the model's first-integrator equation, started from the transistor I1 there, and compares the RMS of I1 over the 200 counted clocks. It also predicts each clock's change of I2 from the recorded I1 and bit and takes the RMS of the prediction error against the RMS of the change. Only the netlist's capacitors and the run's own input and references enter. The row takes the worse of the two.

| Figure | Limit | slow_cold | typical | fast_hot |
|---|---|---|---|---|
| RMS of I1, transistors (mV) |  | 73.6 | 75.8 | 74.8 |
| RMS of I1, model replay (mV) |  | 73.7 | 75.7 | 74.9 |
| I1 RMS error (%) |  | 0.11 | 0.11 | 0.04 |
| I2 change prediction error (%) |  | 0.04 | 0.06 | 0.30 |
| model_agreement, the worse (%) | ≤ 10 | 0.11 | 0.11 | 0.30 |
| I1 RMS error, 5 mismatch samples (%), not a row |  | 3.2 to 16.4 | 4.4 to 13.5 | 6.5 to 13.2 |
| I2 change prediction error, 5 mismatch samples (%) |  | 0.15 to 1.46 | 0.20 to 1.51 | 0.37 to 1.61 |

The row is judged on the nominal devices. Under mismatch the replay runs open loop on the ideal coefficients, so each sample's untrimmed input-referred offset of a few millivolts adds up over the 200 clocks, and the I1 error reaches 16%. The I2 change prediction, which starts afresh each clock, stays within 1.7% in every sample.

## Noise budget

These figures are estimates from `.noise`. ngspice has no periodic noise analysis and its devices are silent in transient, so the first integrator's noise comes from `.noise` of the integrator held in φ2 at the corner: switches on, the bit fixed, the CMFB held at the level of a clocked run, and a noiseless 10 GΩ DC path across each Ci1. The noise is read as the differential voltage across Ci1, the charge that the integrator keeps each clock, and referred to the input by the low-frequency gain Cs1/Ci1. Currents into the summing nodes are referred as the clocked integrator refers them (i/(fclk·Cs1) in place of i/(2πf·Cs1)). The output voltage of the held network overstates the noise about 50 times in band, because the OTA's noise reaches the outputs with a gain of 1 + Cs1/Ci1 but reaches the kept charge only through Cs1 and the summing-node parasitics.

- Noise above 20 kHz is sampled and aliased evenly over the Nyquist band, so 1/128 of it falls in band.
- Noise in the band is the white floor with a flicker line fitted from 5 to 200 kHz, integrated from 78 Hz (one bin of 2^16 clocks) to 20 kHz. Below about 1 kHz the held network integrates summing-node leakage that a clocked summing node never sees, which the direct integral prints for comparison.
- The sampling kT/C of φ1 is 2kT/Cs1 differential at the corner's temperature and measured capacitance, aliased like the wideband part. kT/C of the second stage (4kT/(Cs2 + Cd2)) enters the model at I2 and is shaped by the loop.
- The model adds the input-referred noise each clock as a white sequence, one for each of its seeds (section Model).

The poly resistor of the bias (rppd, the kit's OSDI r3_cmc device) is listed with its own noise in the run, and the bench fails if it makes none. Its share is below 10⁻⁸ in band, because it sets only the common bias.

In-band noise at the peak, dBFS against a full-scale sine, `model` bench of the CI run:

| Source | slow_cold | typical | fast_hot |
|---|---|---|---|
| sampling kT/C, Cs1 | -97.7 | -96.2 | -94.5 |
| first integrator, wideband, aliased (.noise estimate) | -91.4 | -89.4 | -87.3 |
| first integrator, in band, OTA flicker and white (.noise estimate) | -89.2 | -87.7 | -85.8 |
| same, direct integral of the held network (not used) | -89.3 | -87.4 | -77.1 |
| quantization noise and distortion (the model with its noise sources off, seeds 1 to 8) | -88.0 | -87.9 | -85.7 |
| total, model at the peak, seeds 1 to 8 | -84.5 | -83.4 | -81.3 |
| input-referred noise added each clock (uV rms) | 220 | 266 | 334 |
| flicker corner of the first integrator (kHz) | 163 | 177 | 201 |

The first integrator's flicker noise is the largest term at fast_hot. In the OTA's second cut the input pair gives 52% of it there, the nMOS sinks 13%, the CMFB-controlled pMOS sources 13% and the boosters' devices 19%, where on the first cut the boosters' small devices gave 54% (note on the SNDR margin at fast_hot).

The 84 dB stretch would need the whole in-band noise at -86.5 dBFS at fast_hot, 5.2 dB below the present total. The first integrator's in-band term (-85.8 dBFS) and the quantization noise and distortion of the second-order single-bit loop (-85.7 dBFS) are each above that on their own, and the aliased wideband term (-87.3 dBFS) nearly is. Reaching it would take all of these:

- most of the in-band flicker noise gone, from a chopped first integrator, since half of it is now the input pair's own;
- less aliased wideband noise, from a larger Cs1 with more OTA current;
- a lower quantization floor, from a third-order or multi-bit loop, or a higher oversampling ratio, which are changes of the architecture.

## Integration notes

- References: VREFP and VREFN must each be held within a few millivolts through each φ2, when Cs1 and Cd2 draw their charge. The benches feed each through 10 Ω with 1 nF of decoupling to ground.
- Input: up to 1 kΩ of source impedance a side, as in the benches. Cs1 (1.5 pF a side) is charged in φ1 through the input switches, so a source of higher impedance needs its own buffer or a larger hold capacitor.
- Clock: 5.12 MHz, 50% duty, edges of about 1 ns. The benches drive clk through 50 Ω.
- Power-up: the bias settles within 1% in less than 5 us after the supply reaches 1.08 V on a 10 us ramp (`startup` bench). The integrators start from whatever charge the power-up leaves, so the first 40 bits after the clock starts should be discarded, as the `modulator` bench does.
- Output: the bit changes about 1 ns after φ1 rises and holds until the next rising φ1, so a decimation filter clocked on the falling edge of clk reads it safely.

## Layout

The first OTA with its CMFB is drawn by `layout/ota.py` with the kit's PCells and takes 108.8 um by 239.1 um (25,999 um² by signoff's count) in its second cut. The input pair is one row of 18 fingers in ABBA order, the sinks and nMOS cascodes are folded into two rows with the sides exchanged, the pMOS sources, cascodes and tail are interdigitated, every array has dummies at its ends, and the CMFB capacitors, switches and boosters are mirrored between the outputs. Every row has a substrate or well tie strip. The CMFB summing nets are shielded by vss straps, because unequal coupling to the reference plates moved the output common mode by 20 mV in the first extraction (note on the drawn OTA's common mode).

![OTA layout](ota_layout.png)

## Plots

Each plot is drawn by a committed script from the run that its caption names.

![Output spectrum](spectrum.png)

The spectrum of the transistor modulator (extracted OTA, typical, nominal devices) with a -6 dBFS sine for 4096 clocks, next to the model's at the same input, length and corner with and without its noise sources, from `make sine` on commit b5dcb43, drawn by `doc/plot_spectrum.py`. On the accurate deck (error of I1 under 1 uV a clock) the transistor run fits its third harmonic at -89.3 dBc and gives an SNDR estimate of 86.0 dB on this short record, against -89.9 dBc and 85.2 dB for the model without noise. The third harmonic of -76 dBc of an earlier run was the coarse deck's own error (note on the sine run).

![DC transfer](dc_transfer.png)

The DC transfer of the whole modulator (transistors, extracted OTA, nominal devices) at seven inputs at typical and slow_cold, from `make transfer` on the circuits of commit 45e97f4, drawn by `doc/plot_results.py`. That run is before the CMFB-controlled sources were lengthened. Every density is within one step of 0.005 of (1 + u) / 2 (note on the DC transfer).

![Input-pair gm](gm_drift.png)

The input-pair gm of OTA1 over -40, 27 and 125 C and 1.08, 1.2 and 1.32 V at each process corner, against its value at 27 C and 1.2 V, from `make gm` (`signoff sim signoff/chudsm.toml gm_drift --corner typical,slow_cold,fast_hot`) on commit 8570a4e (transistors, schematic bias with the extracted OTA), drawn by `doc/plot_results.py`.

# Sine run of the transistor modulator

`make sine` runs the whole modulator (transistors, extracted OTA, nominal devices) at typical with a sine input of -6 dBFS (0.3 V differential peak) at 5 cycles of the 4096 counted clocks (6.25 kHz), after 100 discarded clocks. The `sine` bench records the bit, I1 and I2 at the end of each φ1, and `doc/plot_spectrum.py` computes the spectrum of the 4096 bits with a Blackman window next to the model's at the same input, length and corner, with the parameters of the model bench's run.

## Result

| Figure | Transistors | Model |
|---|---|---|
| SNDR in 20 kHz, 4096 clocks (dB) | 74.1 | 77.1 |
| in-band noise and distortion (dBFS) | -80.1 | -83.2 |
| signal (dBFS) | -6.01 | -6.02 |
| second harmonic, bins 8 to 12 (dBFS) | -93.7 | -87.1 |
| third harmonic, bins 13 to 16 (dBFS) | -80.3 | -85.4 |
| bit density | 0.500 | |
| RMS and peak of I1 (mV, differential) | 87.2, -236 | |

With 4096 clocks the band holds 16 bins, of which the tone's main lobe takes bins 3 to 7 and the window's DC leakage bins 0 to 2. The SNDR is therefore an estimate from 9 bins, good to about 2 dB. The model's figure includes its thermal and flicker noise estimates, while the transistor run has no device noise, because ngspice's devices are silent in transient.

![Output spectrum](spectrum.png)

The two spectra agree in the noise shaping above the band and in level up to about 100 kHz. In the band the transistor run has a third harmonic at bin 15 (18.75 kHz) of about -82 dBFS a bin, -76 dBc, which the model does not have. Away from it the transistor bins lie below the model's, which carry the noise estimates. The third harmonic sets the transistor SNDR of this record. We have not found its cause. The model takes the first integrator's charge nonlinearity from steps that all start at I1 = 0, and `int1_settle` shows a deviation of 0.013% from a line at typical when the steps start from I1 levels within ±0.14 V, so a charge error that depends on the I1 level is the first suspect. If the harmonic grows as a cubic term, it would reach about -72 dBFS at the model's -2.5 dBFS peak and hold the transistor modulator's peak SNDR near 72 dB, under the specification's 78 dB on the model. It stands in the open items.

## Run

`signoff sim signoff/chudsm.toml sine --corner typical --samples 0 --out build/sine`, the first half of `make sine`, on the circuits of commit 45e97f4, before the CMFB-controlled sources of the OTA were lengthened (note on the SNDR at fast_hot). The model comparison takes the parameters of the `model` bench at typical on the same circuits. The transient took 9889 s (2 h 45 min) of wall time on one core, 597 time steps a clock at 3.9 ms a step, next to other runs on the machine.

# Sine run of the transistor modulator

`make sine` runs the whole modulator (transistors, extracted OTA, nominal devices) at typical with a
sine input of -6 dBFS (0.3 V differential peak) at 5 cycles of the 4096 counted clocks (6.25 kHz),
after 100 discarded clocks. The `sine` bench records the bit, I1 and I2 at the end of each φ1, and
`doc/plot_spectrum.py` computes the spectrum of the 4096 bits with a Blackman window next to the
model's at the same input, length and corner, with the parameters of a `model` bench run at
typical. It also fits the amplitudes of the tone and of its second and third harmonics by least
squares at their known frequencies, with the record and each fitted wave weighted by the window
(`model/spectrum.py`).

With 4096 clocks the band holds 16 bins, of which the tone's main lobe takes bins 3 to 7 and the
window's DC leakage bins 0 to 2, and the third harmonic falls on bin 15 (18.75 kHz). The SNDR is
therefore an estimate from 9 bins, good to about 2 dB, and the fitted harmonics carry the
quantization noise of the neighbouring bins. The transistor devices make no noise in a transient,
so the model is compared with its noise sources off as well as on.

## Result

| Figure | Transistors, deck now | Transistors, first guard | Model without noise | Model with noise | Ideal loop |
|---|---|---|---|---|---|
| SNDR in 20 kHz, 4096 clocks (dB) | 86.0 | 90.9 | 85.2 | 82.5 | 87.4 |
| in-band noise and distortion (dBFS) | -92.1 | -96.9 | -91.2 | -88.5 | -93.5 |
| fundamental, fitted (dBFS) | -6.02 | -6.02 | -6.02 | -6.02 | -6.02 |
| second harmonic, fitted (dBc) | -96.2 | -105.3 | -94.4 | -96.4 | -95.0 |
| third harmonic, fitted (dBc) | -89.3 | -99.1 | -89.9 | -86.3 | -90.0 |
| bit density | 0.500 | 0.500 | | | |
| RMS and peak of I1 (mV, differential) | 87.9, 239 | 87.4, -238 | | | |
| largest Newton iterate (V) | 2.08 | 2.10 | | | |

The two transistor runs differ only in the step guard's caps, so their bit streams differ,
and the spread between them (5 dB of SNDR, 10 dB of third harmonic) is the spread of estimates from
9 noise bins on this record.

The third harmonic of -76 dBc that the coarse deck showed does not survive. On the accurate deck the
transistor modulator's fitted third harmonic and SNDR estimate lie at or beyond the ideal loop's and
the model's on the same record, within the spread that 9 noise bins leave. What the
short record can still hide below about -90 dBc is left to the longer runs at typical and fast_hot
that the OTA's sink and booster faults call for.

![Output spectrum](spectrum.png)

## Numerical floor of the deck

The floor was measured on the deck as it now stands, the deck of the first run in the table. The deck runs trapezoidal integration at reltol 1e-4, trtol 70 and abstol 1e-12 under the step
guard. Against a reference that no longer moves when tightened, its error in the change of I1 is
0.74 uV RMS a clock and 2.3 uV at most, on the first integrator driven open loop by the ideal
loop's input and bits of this record (`make floor`, note on the deck's numerical floor). That
error, fitted and put into the ideal loop, makes a third harmonic of -116 dBc referred to the
input, far below what this record can show. The coarse deck's error was 25.1 uV RMS a clock, which
projects to -84 dBc.

## Runs

`signoff sim signoff/chudsm.toml sine --corner typical --samples 0`, the first half of `make sine`,
twice with the circuits of the sign-off and the extracted OTA. The run on the deck now is on commit
b5dcb43. It took 132.5 minutes of wall time on one core, 367 points a clock at 5.2 ms a point, next
to nine to twelve other simulations on the 8 cores. The run under the first step guard, which capped
the step for 10 ns after each edge and watched no gates, with the same options, is on commit
d0f64ea. It took 105.7 minutes, 394 points a clock at 3.8 ms a point, next to seven or eight other
simulations. The plot is of the run on the deck now. The model figures come
from `doc/plot_spectrum.py` with the parameters of the `model` bench at typical from the dry
sign-off run of commit 3bebc74 (the run-cost note), whose circuits are those of the sine run. The
ideal loop is the model's default parameters on the same input, length and seed. Without noise,
the model still carries its capacitor mismatch of seed 1 and its comparator offset.

## Earlier run on the coarse deck

The first `make sine`, on the circuits of commit 45e97f4 and the deck of that time (trapezoidal,
reltol 1e-3, abstol 1e-10, breakpoint marks), gave an SNDR estimate of 74.1 dB against the model's
77.1 dB, and a third harmonic at bin 15 of about -82 dBFS a bin, -76 dBc, which the model lacked. It
took 9889 s on one core, 597 points a clock at 3.9 ms a point, next to other runs. A review then
traced the harmonic to the deck's own per-clock error of I1 (note on the deck's numerical floor).

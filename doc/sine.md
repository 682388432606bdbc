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

RESULT_TABLE

The third harmonic of -76 dBc that the coarse deck showed does not survive. On the accurate deck the
transistor modulator's fitted third harmonic lies below the ideal loop's and the model's on the same
record, and its SNDR estimate is above both, within the spread that 9 noise bins leave. What the
short record can still hide below about -90 dBc is left to the longer runs at typical and fast_hot
that the OTA's sink and booster faults call for.

![Output spectrum](spectrum.png)

## Numerical floor of the deck

FLOOR_TEXT

## Runs

RUNS_TEXT

## Earlier run on the coarse deck

The first `make sine`, on the circuits of commit 45e97f4 and the deck of that time (trapezoidal,
reltol 1e-3, abstol 1e-10, breakpoint marks), gave an SNDR estimate of 74.1 dB against the model's
77.1 dB, and a third harmonic at bin 15 of about -82 dBFS a bin, -76 dBc, which the model lacked. It
took 9889 s on one core, 597 points a clock at 3.9 ms a point, next to other runs. A review then
traced the harmonic to the deck's own per-clock error of I1 (note on the deck's numerical floor).

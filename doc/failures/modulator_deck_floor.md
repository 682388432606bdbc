# Numerical floor of the modulator deck

## Cause

The modulator deck (trapezoidal, reltol 1e-3, abstol 1e-10, breakpoint marks after each clock
edge) kept every bit of a tighter run, but not I1 to the microvolt. In the ideal loop an odd-order
error of about 7 uV a clock in I1 gives a third harmonic of -76 dBc at -6 dBFS, so the long sine run
on that deck could not tell the circuit's distortion from the deck's.

Two settings set the floor, and neither is the truncation error that reltol also scales:

- Newton's convergence test. ngspice accepts an iteration once no node moved by more than reltol
  times its level plus vntol, and no device current by more than reltol times itself plus abstol.
  At reltol 1e-3 that leaves a fraction of a millivolt on the 0.5 V nodes, and the charge that the
  unconverged summing nodes keep goes into Ci1.
- abstol 1e-10 (100 pA), which an earlier attempt at the time-step stops had set in place of the
  default of 1e-12. The summing nodes of the first integrator carry far less than that once
  settled.

## Fix

The deck now runs reltol 1e-4 and abstol 1e-12, with trtol 70 in place of the default 7. The
truncation-error tolerance is reltol times trtol, so it stays where reltol 1e-3 had it, and a
clock takes as many points as before, while Newton's test is ten times tighter. Each point takes a
few percent more time. The marks are replaced by a step guard (note on the modulator's time-step
stops), so the same deck serves the density runs of the sign-off and the long sine run.

## First comparison

Before the floor bench, we compared whole-modulator runs of 24 clocks at typical (0.25 of full
scale, extracted OTA, the first step guard, which had no watched gates), clock by clock against the same
deck at trapezoidal, reltol 1e-5 and abstol 1e-12. Every run kept the reference's bits, so the
change of I1 at each clock compares directly:

| Options | Per-clock error of the change of I1, RMS and largest (uV) | Largest difference of I1 (uV) |
|---|---|---|
| marks, reltol 1e-3, abstol 1e-10 (the old deck) | 38.6, 61.6 | 651 |
| guard, reltol 1e-3, abstol 1e-10 | 14.8, 41.7 | 208 |
| guard, reltol 1e-3, abstol 1e-12 | 15.8, 39.3 | 180 |
| guard, reltol 1e-4, abstol 1e-10 | 13.6, 19.0 | 268 |
| guard, gear, reltol 1e-4, abstol 1e-10 | 11.5, 16.5 | 226 |
| guard, reltol 1e-4, trtol 70, abstol 1e-11 | 1.53, 5.70 | 12.1 |
| guard, reltol 1e-4, trtol 70, abstol 1e-12 (the deck now) | 0.67, 1.37 | 8.3 |
| guard, reltol 1e-5, trtol 700, abstol 1e-12 | 0.59, 1.39 | 3.1 |
| guard, reltol 1e-5, trtol 70, abstol 1e-12 | 0.36, 0.78 | 3.2 |

The first rows agree with the review's open-loop figures for the old deck (25.9 uV RMS, 49.7 uV at
most). Only reltol and abstol together bring the error down, and the truncation tolerance does not
matter at this level: reltol 1e-4 with trtol 70 takes 469 points a clock in these short runs, the
same as reltol 1e-3 with the default trtol.

These runs were made outside the project's benches, on commit d0f64ea with the modulator deck
rewritten for each row. The reference here is only the tightest of the set. The floor against a
reference that no longer moves is the floor bench's (next section).

## Floor bench

`make floor` drives the first integrator open loop (real clock generator, DAC drive, Cs2 and Cd2
load, extracted OTA) with the ideal loop's input and bits of `make sine`, over 72 clocks around the
positive peak of the input and 72 around the negative peak, each after 35 to 44 warm-up clocks. It
samples I1 at the end of each φ1, as the modulator bench does, and compares the change of I1 at
each clock with that of a reference. The reference is the rung of a ladder of tightening settings
that no longer moves against the next. It also fits each setting's per-clock error against odd
terms of the input, I1 and the bit, puts the fitted error into the ideal loop over 2^16 clocks at
-6 dBFS, and gives the third harmonic that results.

| Setting | Against | Per-clock error, RMS and largest (uV) | Largest difference of I1 (uV) | Points a clock |
|---|---|---|---|---|
| gear, reltol 1e-5, vntol 1e-7, step at most 0.1 ns | the next rung | 0.117, 0.200 | 11.2 | 2648 |
| gear, reltol 1e-6, vntol 1e-7, step at most 0.1 ns (the reference) | the next rung | 0.002, 0.006 | 0.18 | 3529 |
| gear, reltol 1e-6, vntol 1e-7, step at most 0.05 ns | | | | 5337 |
| the deck now | the reference | 0.74, 2.32 | 42 | 352 |
| the deck before (reltol 1e-3, abstol 1e-10, marks) | the reference | 25.1, 35.8 | 2288 | 580 |
| step guard, reltol 1e-3, abstol 1e-10 | the reference | 3.79, 37.8 | 263 | 353 |
| step guard, reltol 1e-4, trtol 70, abstol 1e-10 | the reference | 0.83, 2.34 | 49 | 352 |
| step guard, reltol 1e-5, trtol 700, abstol 1e-12 | the reference | 0.59, 1.54 | 35 | 352 |
| gear, reltol 1e-4, step at most 1 ns, marks | the reference | 0.64, 1.42 | 18 | 904 |

The deck's floor is 0.74 uV RMS a clock, under the 2 uV that keeps a projected harmonic below
-95 dBc. Its fitted error, put into the ideal loop, gives a third harmonic of -115.9 dBc referred to
the input, while the deck before gives -84.4 dBc. With the fitted error the loop's own third
harmonic on 2^16 clocks reads -92.1 dBc, against -91.4 dBc for the ideal loop alone, which is the
quantization noise in the harmonic's bins. The deck before read -81.1 dBc there.

The old deck's figures agree with the review's (25.9 uV RMS and 49.7 uV at most against gear at
reltol 1e-4). In this open-loop segment abstol matters less than in the closed-loop runs of the
first comparison, and reltol sets the floor.

`signoff sim signoff/chudsm.toml floor --corner typical --samples 0` (the command of `make floor`)
on commit 093cb9a, extracted OTA and schematic clock generator, DAC drive and bias, nominal
devices, three ngspice runs at a time next to other simulations. The three rungs took 1419, 2016
and 2745 s of transient time for the two segments, the deck 221 s. An earlier run of the bench
while it was written, before commit 5441f36, carried the ladder two rungs
further (reltol 1e-6 with a 0.05 ns step and vntol 1e-8, then reltol 1e-7 with a 0.025 ns step), and
each moved by at most 0.012 uV RMS against the next.

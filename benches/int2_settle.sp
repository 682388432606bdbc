second integrator settling against the same circuit clocked eight times slower
.include circuits/integrator2.sp

* TIMING
* The deck runs three times. The first run only finds the levels that the slow nets settle to, and
* the two measured runs start from them: one at the clock rate, then one with the measured clocks
* eight times slower and 7 ns later, so that the two runs share no time point. Both measured runs
* take the same two warm-up clocks and neutral clocks before the measured steps.
* The first run takes 4 warm-up clocks at four times the clock rate, at reltol 1e-3 with a 2 ns
* step. With the control net started at a straight-line fit of its settled level against the
* supply at the three corners, they leave the summing nodes within 2.3 mV of VREFN and the output
* common mode within 12 mV of 0.5 V at every corner.
.param period = {1/fclk}
.param ratio = 1
.param shift = 0
.param clocks = 5
.param lead = 0.1u
.param warm = 4
.param short_warm = 2
.param neutral = 2
.param preset = -0.115
.param start = {lead + warm * period / 4}
.param finish = {shift + start + (neutral + (clocks - 1) * ratio) * period + 10n}
.param common_start = 0.5
.param cmfb_start = {1.63 * vdd - 1.13}
.param summing_start = 0.2
.param difference_start = 0
.csparam stop_time = {finish}
.csparam neutral_clocks = {neutral}
.csparam start_time = {start}
.csparam vrefn_level = {vrefn}
.csparam preset_level = {preset}
.csparam short_warm_clocks = {short_warm}

* SUPPLY
vsupply vdd 0 {vdd}

* REFERENCES, 10 OHM AND DECOUPLING
vrefp_source vrefp_supply 0 {vrefp}
rrefp vrefp_supply vrefp 10
crefp vrefp 0 1n
vrefn_source vrefn_supply 0 {vrefn}
rrefn vrefn_supply vrefn 10
crefn vrefn 0 1n

* CLOCK
* Warm-up at four times the rate, neutral clocks, then the measured ones up to the last sample,
* 50 ohm and 1 ns edges.
vwarm_clock warm_clock 0 pulse(0 {vdd} {shift + lead} 1n 1n {period / 8 - 1n} {period / 4} {warm})
vneutral_clock neutral_clock warm_clock pulse(0 {vdd} {shift + start} 1n 1n {period / 2 - 1n} {period} {neutral})
vmeasured_clock clock_source neutral_clock pulse(0 {vdd} {shift + start + neutral * period} 1n 1n
+ {ratio * period / 2 - 1n} {ratio * period} {clocks})
rclock clock_source clk 50

* I1, CHANGED 10 NS INTO THE PHASE 2 BEFORE THE CLOCK THAT SAMPLES IT
* Each step of I2 is 0.5 I1 less 0.15 of the reference difference by the bit, so I1 at its swing
* of 0.28 V with the bit at either sign gives steps of 0.23 V and 0.05 V. The order is +0.23 (I1
* high, q = 0), -0.23 (I1 low, q = 1), +0.05 (I1 high, q = 1) and -0.05 V (I1 low, q = 0), from
* the preset of -0.115 V. Warm-up clocks and the last neutral one take I1 at 0.18 V with q = 1, a
* step of zero, and the first neutral one integrates the preset from I1 at -0.05 V with q = 1.
vi1 i1_level 0 pwl(0 0.18
+ {shift + start - period / 8 + 10n} 0.18
+ {shift + start - period / 8 + 11n} -0.05
+ {shift + start + period / 2 + 10n} -0.05
+ {shift + start + period / 2 + 11n} 0.18
+ {shift + start + neutral * period - period / 2 + 10n} 0.18
+ {shift + start + neutral * period - period / 2 + 11n} 0.28
+ {shift + start + (neutral + 0.5 * ratio) * period + 10n} 0.28
+ {shift + start + (neutral + 0.5 * ratio) * period + 11n} -0.28
+ {shift + start + (neutral + 1.5 * ratio) * period + 10n} -0.28
+ {shift + start + (neutral + 1.5 * ratio) * period + 11n} 0.28
+ {shift + start + (neutral + 2.5 * ratio) * period + 10n} 0.28
+ {shift + start + (neutral + 2.5 * ratio) * period + 11n} -0.28)
bi1p i1p_source 0 v = 0.5 + v(i1_level) / 2
bi1n i1n_source 0 v = 0.5 - v(i1_level) / 2
* 1 kohm per side, as the first integrator's bench drives its input
ri1p i1p_source i1p 1k
ri1n i1n_source i1n 1k
ci1p i1p 0 10f ; estimate, as in chudsm
ci1n i1n 0 10f ; estimate, as in chudsm

* BIT, CHANGED 10 NS INTO THE PHASE 1 OF ITS CLOCK AS THE COMPARATOR WOULD
vbit bit_pattern 0 pwl(0 1
+ {shift + start + neutral * period + 10n} 1
+ {shift + start + neutral * period + 11n} 0
+ {shift + start + (neutral + ratio) * period + 10n} 0
+ {shift + start + (neutral + ratio) * period + 11n} 1
+ {shift + start + (neutral + 3 * ratio) * period + 10n} 1
+ {shift + start + (neutral + 3 * ratio) * period + 11n} 0)
bbit bit_source 0 v = v(vdd) * v(bit_pattern)
rbit bit_source q 100
binverse_bit inverse_bit_source 0 v = v(vdd) * (1 - v(bit_pattern))
rinverse_bit inverse_bit_source qb 100

* BLOCKS
* OTA1's bias output is unused and tied to the supply
xbias vdd 0 vdd ota2_bias cgm_bias
xclock clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd 0 clock_gen
xdac q qb phi2d vdd 0 positive_vrefp_b positive_vrefn negative_vrefp_b negative_vrefn dac_drive
xintegrator i1p i1n outp outn phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ positive_vrefp_b positive_vrefn negative_vrefp_b negative_vrefn vrefp vrefn ota2_bias cmfb vdd 0 integrator2

* comparator as the second integrator's load, strobed as in chudsm
xcomparator outp outn phi1 bit bit_b vdd 0 comparator
cbit bit 0 20f ; next stage input, estimate
cbit_b bit_b 0 20f ; dac_drive input, estimate

* estimated wire loads as in chudsm
cphi1 phi1 0 50f ; estimate
cphi1b phi1b 0 50f ; estimate
cphi1d phi1d 0 50f ; estimate
cphi1db phi1db 0 50f ; estimate
cphi2 phi2 0 50f ; estimate
cphi2b phi2b 0 50f ; estimate
cphi2d phi2d 0 50f ; estimate
cphi2db phi2db 0 50f ; estimate
cvrefp vrefp 0 100f ; estimate
cvrefn vrefn 0 100f ; estimate
cpositive_vrefp_b positive_vrefp_b 0 20f ; estimate
cpositive_vrefn positive_vrefn 0 20f ; estimate
cnegative_vrefp_b negative_vrefp_b 0 20f ; estimate
cnegative_vrefn negative_vrefn 0 20f ; estimate
ci2p outp 0 5f ; estimate
ci2n outn 0 5f ; estimate

* I2, THE SUMMING NODES, PLATES AND COMMON-MODE CONTROL AT THEIR LEVELS
* The Cd2 plates are left to the operating point, which puts them on the references as the run
* starts in phase 2. Set to 0.5 V here, they gave that first phase 2 a step of -0.09 V.
.ic v(outp)={common_start + difference_start / 2} v(outn)={common_start - difference_start / 2}
+ v(cmfb)={cmfb_start}
+ v(xintegrator.ota_inn)={summing_start} v(xintegrator.ota_inp)={summing_start}
+ v(xintegrator.bottom_plate_p)={summing_start} v(xintegrator.bottom_plate_n)={summing_start}
+ v(xintegrator.sample_plate_p)=0.5 v(xintegrator.sample_plate_n)=0.5

* Every node gets 1 Tohm to ground and the KLU solver is used, as in the first integrator's bench.
.options rshunt=1e12 klu
.save v(outp) v(outn) v(phi2) v(vdd) v(cmfb) v(xintegrator.ota_inn) v(xintegrator.ota_inp)

.control
* FINDING RUN
option reltol=1e-3
tran 0.1n $&start_time 0 2n

* levels at the end of the last warm-up phase 2, the phase in which the measured runs start
let found_time = start_time - 2n
let common = (v(outp) + v(outn)) / 2
let summing = (v(xintegrator.ota_inn) + v(xintegrator.ota_inp)) / 2
let difference = v(outp) - v(outn)
let cmfb_found = 0
let common_found = 0
let summing_found = 0
let difference_found = 0
meas tran cmfb_found find v(cmfb) at=$&found_time
meas tran common_found find common at=$&found_time
meas tran summing_found find summing at=$&found_time
meas tran difference_found find difference at=$&found_time
if cmfb_found <= 0 | common_found <= 0 | summing_found <= 0
  echo "Error: the finding run gave no level of the control net, output common mode or summing nodes"
end
alterparam cmfb_start = $&cmfb_found
alterparam common_start = $&common_found
alterparam summing_start = $&summing_found
alterparam difference_start = $&difference_found
alterparam warm = $&short_warm_clocks
reset

* CLOCK-RATE RUN
* Both measured runs take trapezoidal integration at reltol 3e-4, with steps of up to 2 ns here and
* 10 ns in the slow run (note on the second integrator's settling).
option method=trap reltol=3e-4 vntol=1e-6
tran 0.1n $&stop_time 0 2n

* I2 at the end of each phase 2, 0.5 ns before phi2 falls through 90%, from the last neutral clock on
let supply = v(vdd)
let vdd_level = supply[length(supply) - 1]
let edge = 0.9 * vdd_level
let half = 0.5 * vdd_level
let i2 = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
let summing = (v(xintegrator.ota_inn) + v(xintegrator.ota_inp)) / 2
let test_samples = vector(5)
let test_common_worst = 0
let test_summing_worst = 0
let index = 0
while index < 5
  let fall = neutral_clocks + 1 + index
  let test_end = -1
  meas tran test_end when v(phi2)=$&edge fall=$&fall td=$&start_time
  if test_end < 0
    echo "Error: no end of phase 2 number $&fall"
  end
  let test_end = test_end - 0.5n
  meas tran test_value find i2 at=$&test_end
  meas tran test_common find common at=$&test_end
  meas tran test_summing find summing at=$&test_end
  let test_samples[index] = test_value
  let test_common_worst = max(test_common_worst, abs(test_common - 0.5))
  let test_summing_worst = max(test_summing_worst, abs(test_summing - vrefn_level))
  let index = index + 1
end

* integrating phase of the first measured clock
let rise = neutral_clocks + 1
let fall = neutral_clocks + 2
let window = -1
meas tran window trig v(phi2) val=$&half rise=$&rise td=$&start_time targ v(phi2) val=$&half fall=$&fall td=$&start_time
if window < 0
  echo "Error: no integrating phase in the first measured clock"
end
let window_ns = window * 1e9

* SLOW RUN
alterparam ratio = 8
alterparam shift = 7n
reset
option method=trap reltol=3e-4 vntol=1e-6
tran 0.1n $&stop_time 0 10n

* I2 at the end of each phase 2, 0.5 ns before phi2 falls through 90%, as in the clock-rate run
let supply = v(vdd)
let vdd_level = supply[length(supply) - 1]
let edge = 0.9 * vdd_level
let i2 = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
let summing = (v(xintegrator.ota_inn) + v(xintegrator.ota_inp)) / 2
let reference_samples = vector(5)
let reference_common_worst = 0
let reference_summing_worst = 0
let index = 0
while index < 5
  let fall = neutral_clocks + 1 + index
  let reference_end = -1
  meas tran reference_end when v(phi2)=$&edge fall=$&fall td=$&start_time
  if reference_end < 0
    echo "Error: no end of phase 2 number $&fall"
  end
  let reference_end = reference_end - 0.5n
  meas tran reference_value find i2 at=$&reference_end
  meas tran reference_common find common at=$&reference_end
  meas tran reference_summing find summing at=$&reference_end
  let reference_samples[index] = reference_value
  let reference_common_worst = max(reference_common_worst, abs(reference_common - 0.5))
  let reference_summing_worst = max(reference_summing_worst, abs(reference_summing - vrefn_level))
  let index = index + 1
end

* steps, in the order of the sequence
let test_samples = tran2.test_samples
let test_common_worst = tran2.test_common_worst
let test_summing_worst = tran2.test_summing_worst
let window_ns = tran2.window_ns
let ideal_change = vector(4)
let ideal_change[0] = 0.23
let ideal_change[1] = -0.23
let ideal_change[2] = 0.05
let ideal_change[3] = -0.05
let test_change = test_samples[1,4] - test_samples[0,3]
let reference_change = reference_samples[1,4] - reference_samples[0,3]
let error = 100 * abs(test_change - reference_change) / abs(ideal_change)
let error_pct = vecmax(error)
let reference_gain = mean(reference_change / ideal_change)
let preset = test_samples[0]
let large_error_pct = max(error[0], error[1])
let small_error_pct = max(error[2], error[3])

* checks of the bench itself
let common_worst = max(test_common_worst, reference_common_worst)
let summing_worst = max(test_summing_worst, reference_summing_worst)
if abs(preset - preset_level) > 0.03
  echo "Error: I2 is $&preset V before the first step, not the $&preset_level V preset"
end
if common_worst > 0.03
  echo "Error: the second integrator's output common mode is $&common_worst V off 0.5 V"
end
if summing_worst > 0.03
  echo "Error: the summing nodes are $&summing_worst V off VREFN"
end
if abs(reference_gain - 1) > 0.05
  echo "Error: the slow run's charge is $&reference_gain of the ideal"
end

echo "preset_i2_v = $&preset"
echo "window_ns = $&window_ns"
echo "large_error_pct = $&large_error_pct"
echo "small_error_pct = $&small_error_pct"
echo "error_pct = $&error_pct"
echo "common_worst_v = $&common_worst"
echo "summing_worst_v = $&summing_worst"
.endc
.end

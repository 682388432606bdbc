first integrator settling bench with both runs at the clock rate
.include circuits/integrator1.sp
.include circuits/integrator2.sp

* TIMING
* The deck runs as the settling bench does, a light first run that finds the levels of the slow
* nets and two measured runs that start from them, but with both measured runs at the clock rate,
* the second 7 ns later, so that the two runs share no time point and error_pct shows what the bench
* and the simulator resolve. The first run takes 32 warm-up clocks at four times the clock rate, at
* reltol 1e-3 and a 1 ns step. Both measured runs take the same two warm-up clocks and neutral
* clocks before the measured steps. Each ends after its second step, the last one that error_pct
* uses.
* The measured runs are at the clock rate and not slow, because they then take less than half the
* time points and sample I1 at the end of the same short phase as the settling bench's first run.
.param period = {1/fclk}
.param ratio = 1
.param shift = 0
.param clocks = 3
.param lead = 0.1u
.param warm = 32
.param short_warm = 2
.param neutral = 2
.param preset = 0.14
.param start = {lead + warm * period / 4}
.param finish = {shift + start + (neutral + (clocks - 1) * ratio) * period + 10n}
.param common_start = 0.5
.param cmfb_start = {1.45 * vdd - 0.993}
.param summing_start = 0.2
.param difference_start = 0
.csparam stop_time = {finish}
.csparam neutral_clocks = {neutral}
.csparam start_time = {start}
.csparam vrefn_level = {vrefn}
.csparam preset_level = {preset}
.csparam short_warm_clocks = {short_warm}

* ONE RUN, ITS INITIAL STATE AND OPTIONS
.include benches/int1_settle_circuit.sp

.control
* FINDING RUN, AS IN THE SETTLING BENCH
option reltol=1e-3
tran 0.1n $&start_time 0 1n

* levels at the end of the last warm-up phase 2, the phase in which the measured runs start
let found_time = start_time - 2n
let common = (v(outp) + v(outn)) / 2
let summing = (v(xcopy.xintegrator.ota_inn) + v(xcopy.xintegrator.ota_inp)) / 2
let difference = v(outp) - v(outn)
let cmfb_found = 0
let common_found = 0
let summing_found = 0
let difference_found = 0
meas tran cmfb_found find v(xcopy.cmfb) at=$&found_time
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

* FIRST RUN
option reltol=1e-5 vntol=1e-7
tran 0.1n $&stop_time 0 0.1n

* I1 at the end of each phase 2, 0.5 ns before phi2 falls through 90%, from the last neutral clock on
let supply = v(xcopy.vdd)
let vdd_level = supply[length(supply) - 1]
let edge = 0.9 * vdd_level
let half = 0.5 * vdd_level
let i1 = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
let summing = (v(xcopy.xintegrator.ota_inn) + v(xcopy.xintegrator.ota_inp)) / 2
let test_samples = vector(3)
let test_common_worst = 0
let test_summing_worst = 0
let index = 0
while index < 3
  let fall = neutral_clocks + 1 + index
  meas tran test_end when v(phi2)=$&edge fall=$&fall td=$&start_time
  let test_end = test_end - 0.5n
  meas tran test_value find i1 at=$&test_end
  meas tran test_common find common at=$&test_end
  meas tran test_summing find summing at=$&test_end
  let test_samples[index] = test_value
  let test_common_worst = max(test_common_worst, abs(test_common - 0.5))
  let test_summing_worst = max(test_summing_worst, abs(test_summing - vrefn_level))
  let index = index + 1
end

* SECOND RUN, 7 NS LATER
alterparam shift = 7n
reset
option reltol=1e-5 vntol=1e-7
tran 0.1n $&stop_time 0 0.1n

* I1 at the end of each phase 2, 0.5 ns before phi2 falls through 90%, from the last neutral clock on
let supply = v(xcopy.vdd)
let vdd_level = supply[length(supply) - 1]
let edge = 0.9 * vdd_level
let half = 0.5 * vdd_level
let i1 = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
let summing = (v(xcopy.xintegrator.ota_inn) + v(xcopy.xintegrator.ota_inp)) / 2
let reference_samples = vector(3)
let reference_common_worst = 0
let reference_summing_worst = 0
let index = 0
while index < 3
  let fall = neutral_clocks + 1 + index
  meas tran reference_end when v(phi2)=$&edge fall=$&fall td=$&start_time
  let reference_end = reference_end - 0.5n
  meas tran reference_value find i1 at=$&reference_end
  meas tran reference_common find common at=$&reference_end
  meas tran reference_summing find summing at=$&reference_end
  let reference_samples[index] = reference_value
  let reference_common_worst = max(reference_common_worst, abs(reference_common - 0.5))
  let reference_summing_worst = max(reference_summing_worst, abs(reference_summing - vrefn_level))
  let index = index + 1
end

* difference of the first two steps, 0.6 V and 0.3 V, between the runs
let test_samples = tran2.test_samples
let test_common_worst = tran2.test_common_worst
let test_summing_worst = tran2.test_summing_worst
let step = vector(2)
let step[0] = -0.6
let step[1] = -0.3
let ideal_change = 0.3 * step
let test_change = test_samples[1,2] - test_samples[0,1]
let reference_change = reference_samples[1,2] - reference_samples[0,1]
let error = 100 * abs(test_change - reference_change) / abs(ideal_change)
let error_pct = vecmax(error)
let reference_gain = mean(reference_change / ideal_change)
let preset = test_samples[0]

* checks of the bench itself
let common_worst = max(test_common_worst, reference_common_worst)
let summing_worst = max(test_summing_worst, reference_summing_worst)
if abs(preset - preset_level) > 0.03
  echo "Error: I1 is $&preset V before the first step, not the $&preset_level V preset"
end
if common_worst > 0.03
  echo "Error: the first integrator's output common mode is $&common_worst V off 0.5 V"
end
if summing_worst > 0.03
  echo "Error: the summing nodes are $&summing_worst V off VREFN"
end
if abs(reference_gain - 1) > 0.05
  echo "Error: the second run's charge is $&reference_gain of the ideal"
end

echo "preset_i1_v = $&preset"
echo "error_pct = $&error_pct"
.endc
.end

first integrator settling against the same circuit clocked four times slower
.include circuits/integrator1.sp
.include circuits/integrator2.sp

* TIMING
* The deck runs three times. The first run only finds the levels that the slow nets settle to, and
* the two measured runs start from them: one at the clock rate, then one with the measured clocks
* four times slower and 7 ns later, so that the two runs share no time point. Both measured runs
* take the same two warm-up clocks and neutral clocks before the measured steps.
* The first run takes 32 warm-up clocks at four times the clock rate. They settle the common mode
* from its start and the summing nodes, which reach VREFN only through Cs1, by 13% a clock. Eight
* were too few at ff, 1.08 V and 125 C, where the start of the control net is 0.13 V off and the
* summing nodes were still 32 mV low. Sixteen became too few there when the CMFB-controlled sources
* went to L of 1 um and quadrupled the load on the control net.
* The first run is at reltol 1e-3 with a 1 ns step: at reltol 1e-4 it found the same levels within
* 0.1 mV and the figures did not change. The measured runs start with the control net, the output
* common mode, I1 and the summing nodes where it left them.
* Eight times slower, as the slow run was before, took 16,000 more time points and gave error_pct
* within 0.0006% of this deck.
* The slow run ends after its second step, the last one that error_pct uses.
.param period = {1/fclk}
.param ratio = 1
.param shift = 0
.param clocks = 9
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

* fold nodes and booster outputs of the amplifier, for the levels through the steps
.save v(xcopy.xintegrator.xota.foldp) v(xcopy.xintegrator.xota.foldn)
+ v(xcopy.xintegrator.xota.boost_gate_p) v(xcopy.xintegrator.xota.boost_gate_n)

.control
* FINDING RUN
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

* CLOCK-RATE RUN
option reltol=1e-5 vntol=1e-7
tran 0.1n $&stop_time 0 0.1n

* I1 at the end of each phase 2, 0.5 ns before phi2 falls through 90%, from the last neutral clock on
* At 1.32 V and -40 C that edge is fast enough that the summing switches' charge injection already
* moves I1 at the 90% point, by 12 mV/ns in the direction of the bit.
let supply = v(xcopy.vdd)
let vdd_level = supply[length(supply) - 1]
let edge = 0.9 * vdd_level
let half = 0.5 * vdd_level
let i1 = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
let summing = (v(xcopy.xintegrator.ota_inn) + v(xcopy.xintegrator.ota_inp)) / 2
let test_samples = vector(9)
let test_common_worst = 0
let test_summing_worst = 0
let test_times = vector(9)
let index = 0
while index < 9
  let fall = neutral_clocks + 1 + index
  meas tran test_end when v(phi2)=$&edge fall=$&fall td=$&start_time
  let test_end = test_end - 0.5n
  let test_times[index] = test_end
  meas tran test_value find i1 at=$&test_end
  meas tran test_common find common at=$&test_end
  meas tran test_summing find summing at=$&test_end
  let test_samples[index] = test_value
  let test_common_worst = max(test_common_worst, abs(test_common - 0.5))
  let test_summing_worst = max(test_summing_worst, abs(test_summing - vrefn_level))
  let index = index + 1
end

* fold nodes and booster outputs from the last neutral sample to the last measured one
* A fold node that rises means that its nMOS cascode has turned off, and one that falls far means
* that its sink has left saturation. A low booster output means that the booster's input device
* is in triode and its recovery is slow.
let steps_from = test_times[0]
let steps_to = test_times[8]
let fold_high_v = 0
let fold_low_v = 0
let booster_low_v = 0
meas tran foldp_high max v(xcopy.xintegrator.xota.foldp) from=$&steps_from to=$&steps_to
meas tran foldn_high max v(xcopy.xintegrator.xota.foldn) from=$&steps_from to=$&steps_to
meas tran foldp_low min v(xcopy.xintegrator.xota.foldp) from=$&steps_from to=$&steps_to
meas tran foldn_low min v(xcopy.xintegrator.xota.foldn) from=$&steps_from to=$&steps_to
meas tran boostp_low min v(xcopy.xintegrator.xota.boost_gate_p) from=$&steps_from to=$&steps_to
meas tran boostn_low min v(xcopy.xintegrator.xota.boost_gate_n) from=$&steps_from to=$&steps_to
let fold_high_v = max(foldp_high, foldn_high)
let fold_low_v = min(foldp_low, foldn_low)
let booster_low_v = min(boostp_low, boostn_low)
if fold_high_v <= 0 | fold_low_v <= 0 | booster_low_v <= 0
  echo "Error: no level of the fold nodes or booster outputs through the steps"
end

* integrating phase of the first measured clock
let rise = neutral_clocks + 1
let fall = neutral_clocks + 2
meas tran window trig v(phi2) val=$&half rise=$&rise td=$&start_time targ v(phi2) val=$&half fall=$&fall td=$&start_time
let window_ns = window * 1e9

* SLOW RUN
alterparam ratio = 4
alterparam shift = 7n
alterparam clocks = 3
reset
option reltol=1e-5 vntol=1e-7
tran 0.1n $&stop_time 0 0.1n

* I1 at the end of each phase 2, 0.5 ns before phi2 falls through 90%, as in the clock-rate run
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

* steps per side, in the order of the input sequence
let test_samples = tran2.test_samples
let test_common_worst = tran2.test_common_worst
let test_summing_worst = tran2.test_summing_worst
let window_ns = tran2.window_ns
let fold_high_v = tran2.fold_high_v
let fold_low_v = tran2.fold_low_v
let booster_low_v = tran2.booster_low_v
let step = vector(8)
let step[0] = -0.6
let step[1] = -0.3
let step[2] = 0.6
let step[3] = 0.3
let step[4] = -0.45
let step[5] = 0.45
let step[6] = -0.15
let step[7] = 0.15
let test_change = test_samples[1,8] - test_samples[0,7]
let ideal_change = 0.3 * step

* settling error of the first two steps, 0.6 V and 0.3 V, against the slow run
let reference_change = reference_samples[1,2] - reference_samples[0,1]
let error = 100 * abs(test_change[0,1] - reference_change) / abs(ideal_change[0,1])
let error_pct = vecmax(error)
let reference_gain = mean(reference_change / ideal_change[0,1])

* straight line through the clock-rate charge at both signs, deviation against the 0.6 V step
let step_mean = mean(step)
let change_mean = mean(test_change)
let slope = mean((step - step_mean) * (test_change - change_mean)) / mean((step - step_mean) ^ 2)
let offset = change_mean - slope * step_mean
let deviation = abs(test_change - offset - slope * step)
let charge_nonlinearity_pct = 100 * vecmax(deviation) / abs(slope * 0.6)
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
  echo "Error: the slow run's charge is $&reference_gain of the ideal"
end

echo "preset_i1_v = $&preset"
echo "window_ns = $&window_ns"
echo "error_pct = $&error_pct"
echo "charge_nonlinearity_pct = $&charge_nonlinearity_pct"
echo "fold_high_v = $&fold_high_v"
echo "fold_low_v = $&fold_low_v"
echo "booster_low_v = $&booster_low_v"
.endc
.end

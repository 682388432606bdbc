modulator state peaks after a DC input step to 0.7 of full scale
.include circuits/integrator1.sp
.include circuits/integrator2.sp
.include circuits/chudsm.sp

* TIMING
* The input steps after 20 clocks at zero, once the common mode has settled, and the run goes on
* for 50 clocks more.
.param period = {1/fclk}
.param ramp = 1u
.param quiet = 20
.param converting = 50
.param step_time = {ramp + quiet * period + period / 2 + 10n}
.param finish = {ramp + (quiet + converting) * period}
.param differential = {0.7 * (vrefp - vrefn)}
.csparam first_clock = {quiet}
.csparam last_clock = {quiet + converting - 1}
.csparam ramp_points = {100 * ramp / period}
.csparam vrefn_level = {vrefn}

* SUPPLY, RAMPED FROM ZERO
vsupply vdd 0 pwl(0 0 {ramp} {vdd})

* REFERENCES, 10 OHM AND DECOUPLING
vrefp_source vrefp_supply 0 {vrefp}
rrefp vrefp_supply vrefp 10
crefp vrefp 0 1n
vrefn_source vrefn_supply 0 {vrefn}
rrefn vrefn_supply vrefn 10
crefn vrefn 0 1n

* CLOCK, 50 OHM AND 1 NS EDGES
vclock clock_source 0 pulse(0 {vdd} {ramp} 1n 1n {period / 2 - 1n} {period})
rclock clock_source clk 50

* INPUT, 1 KOHM PER SIDE, STEPPED IN A PHASE 2
vinp inp_source 0 pwl(0 {vicm} {step_time} {vicm} {step_time + 1n} {vicm + differential / 2})
rinp inp_source inp 1k
vinn inn_source 0 pwl(0 {vicm} {step_time} {vicm} {step_time + 1n} {vicm - differential / 2})
rinn inn_source inn 1k

* MODULATOR
xdut vdd 0 clk inp inn vrefp vrefn bit chudsm
cbit bit 0 20f ; next stage input, estimate

* TIME-STEP GUARD AND OPTIONS, AS IN THE MODULATOR DECK
* The step guard caps the step for 2 ns after each clock edge and while a watched gate is between
* the rails, and the options hold Newton's tolerance tight (benches/modulator.py, note on the
* deck's numerical floor). The watched nodes are those that the modulator bench checks against
* the netlists.
nguard clk vdd clk bit xdut.xclock.clk_b xdut.xclock.phi1_off xdut.xclock.phi2_off xdut.xclock.nand1
+ xdut.xclock.nand2 xdut.xclock.phase1_on xdut.xclock.phase1_on_b xdut.xclock.phase1_late
+ xdut.xclock.phase1_late_b xdut.xclock.phase2_on xdut.xclock.phase2_on_b xdut.xclock.phase2_late
+ xdut.xclock.phase2_late_b xdut.xcomparator.set_b xdut.xcomparator.reset_b xdut.xcomparator.set
+ xdut.xcomparator.reset xdut.xcomparator.set_latch_b xdut.xcomparator.reset_latch_b xdut.phi1 xdut.phi1b
+ xdut.phi1d xdut.phi1db xdut.phi2 xdut.phi2b xdut.phi2d xdut.phi2db xdut.bit_b xdut.positive_vrefp_b
+ xdut.positive_vrefn xdut.negative_vrefp_b xdut.negative_vrefn 0 0 0 0 0 0
+ xdut.xclock.phase1_rc_b xdut.xclock.phase2_rc_b 0 0 step_guard_model
.model step_guard_model step_guard period={period} delay={ramp} start_step=2n start_window=8n start_clocks=3
+ start_fine_step=0.01n fine_window=2n fine_step=0.05n
+ step=0.1n
.options method=trap reltol=1e-4 trtol=70 abstol=1e-12 klu rshunt=1e12

* The run starts from every node at zero, as the supply does, with no operating point, as the
* modulator deck does. With the OTA's second cut the operating point at zero supply failed at
* slow_cold, fallback included. The figures are read from the input step on, 20 clocks after the ramp.
.tran {period / 100} {finish} uic
.save v(xdut.i1p) v(xdut.i1n) v(xdut.i2p) v(xdut.i2n) v(bit)
+ v(xdut.xintegrator2.ota_inp) v(xdut.xintegrator2.ota_inn)

.control
run

* states at the end of each phase after the step, on a grid of 100 points a clock
* The second stage's summing common mode is read over the last 20 clocks only. Its start from the
* supply ramp decays by about 13% a clock and would still show in the first clocks after the step.
linearize v(xdut.i1p) v(xdut.i1n) v(xdut.i2p) v(xdut.i2n) v(xdut.xintegrator2.ota_inp) v(xdut.xintegrator2.ota_inn)
let i1 = v(xdut.i1p) - v(xdut.i1n)
let i2 = v(xdut.i2p) - v(xdut.i2n)
let i1_common = (v(xdut.i1p) + v(xdut.i1n)) / 2
let i2_common = (v(xdut.i2p) + v(xdut.i2n)) / 2
let i2_summing = (v(xdut.xintegrator2.ota_inp) + v(xdut.xintegrator2.ota_inn)) / 2
let i1_peak_v = 0
let i2_peak_v = 0
let i2_summing_offset_v = 0
let clock = first_clock
while clock <= last_clock
  let phase1_end = ramp_points + 100 * clock + 49
  let phase2_end = ramp_points + 100 * clock + 99
  let i1_peak_v = max(i1_peak_v, max(abs(i1[phase1_end]), abs(i1[phase2_end])))
  let i2_peak_v = max(i2_peak_v, max(abs(i2[phase1_end]), abs(i2[phase2_end])))
  if clock > last_clock - 20
    let i2_summing_offset_v = max(i2_summing_offset_v, abs(i2_summing[phase2_end] - vrefn_level))
  end
  let clock = clock + 1
end

* the step is taken only once both output common modes have settled
let before = ramp_points + 100 * first_clock + 49
let i1_common_before = i1_common[before]
let i2_common_before = i2_common[before]
if abs(i1_common_before - 0.5) > 0.03
  echo "Error: the first integrator's output common mode is $&i1_common_before V at the step"
end
if abs(i2_common_before - 0.5) > 0.03
  echo "Error: the second integrator's output common mode is $&i2_common_before V at the step"
end

echo "i1_peak_v = $&i1_peak_v"
echo "i2_peak_v = $&i2_peak_v"
echo "i2_summing_offset_v = $&i2_summing_offset_v"
.endc
.end

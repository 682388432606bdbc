ota open-loop gain at the output common mode
.param period={1/fclk} width={period/2-4n}

* SUPPLY, CLOCKS AND REFERENCES
vsupply vdd 0 {vdd}
vphi1 phi1 0 dc 0 pulse(0 {vdd} 1n 1n 1n {width} {period})
vphi1b phi1b 0 dc {vdd} pulse({vdd} 0 1n 1n 1n {width} {period})
vphi2 phi2 0 dc 0 pulse(0 {vdd} {period/2+1n} 1n 1n {width} {period})
vphi2b phi2b 0 dc {vdd} pulse({vdd} 0 {period/2+1n} 1n 1n {width} {period})
vrefp_source vrefp_supply 0 {vrefp}
rrefp vrefp_supply vrefp 10
crefp vrefp 0 100p
vrefn_source vrefn_supply 0 {vrefn}
rrefn vrefn_supply vrefn 10
crefn vrefn 0 100p

* DEVICE UNDER TEST
xbias vdd 0 ota1_bias ota2_bias cgm_bias
xota inp inn outp outn phi1 phi1b phi2 phi2b vrefp vrefn ota1_bias cmfb vdd 0 ota

* INPUTS
vinp_source inp_drive 0 dc {vrefn} ac 0.5
vinn_source inn_drive 0 dc {vrefn} ac -0.5
* the input difference is set in mV on vdifference, so the alter values keep their resolution
vdifference difference_mv 0 0
einp inp_level inp_drive difference_mv 0 0.5e-3
einn inn_level inn_drive difference_mv 0 -0.5e-3
rinp inp_level inp 1k
rinn inn_level inn 1k

* CMFB HOLD
* The hold is 100 Mohm, not 1 Tohm: gate leakage of tens of pA across 1 Tohm is tens of volts, and
* the simulator's 1 pA current tolerance leaves volts of error on any source that carries it. A slow
* common-mode servo behind the hold keeps the output common mode found in the transient.
vcmfb_hold hold_level 0 {vdd-0.45}
vocm_target ocm_target 0 0.5
eocm_sense ocm_sense 0 value={(v(outp) + v(outn))/2}
ecmfb_servo cmfb_servo hold_level ocm_sense ocm_target 0
rcmfb_hold cmfb_servo cmfb 1e8

* The start of this clocked transient can come from ngspice's transient fallback, because the CMFB
* control net has no DC path. No figure is read there. The op and ac below start from the levels
* found after 6 us and converge without the fallback. With steps of up to 5 ns, the output common
* mode found at 6 us is within 0.1 mV of the one found at 8 us with steps of 0.5 ns.
.control
save outp outn cmfb vdd
tran 0.5n 6u 0 5n
let ocm = (v(outp) + v(outn))/2
meas tran cmfb_found avg v(cmfb) from=5.609375u to=6u
meas tran ocm_transient avg ocm from=5.609375u to=6u
let high = vecmax(v(vdd))
set high = "$&high"
set cmfb_found = "$&cmfb_found"
set ocm_transient = "$&ocm_transient"

* hold cmfb at the value found, phase 1 switches closed
alter vphi1 dc = $high
alter vphi1b dc = 0
alter vphi2 dc = 0
alter vphi2b dc = $high
alter vcmfb_hold dc = $cmfb_found
alter vocm_target dc = $ocm_transient
alter @ecmfb_servo[gain] = 10
op

* output common mode off its 0.5 V target
let ocm_op = (v(outp) + v(outn))/2
let output_cm_offset_mv = 1000 * abs(ocm_op - 0.5)
echo "output_cm = $&ocm_op"
echo "output_cm_offset_mv = $&output_cm_offset_mv"
set output_cm = "$&ocm_op"
set output_cm_offset_mv = "$&output_cm_offset_mv"

ac dec 10 1 1e9
let gain = db(v(outp) - v(outn))
meas ac gain_db find gain at=10
let slope = 10^(gain_db/20)
set slope = "$&slope"

* swing point, 0.14 V per side, found by secant steps on the input difference
* The search is skipped when the output common mode is more than 0.1 V off, so that the common-mode
* row still gets its value. With the CMFB control net floating, 0.3 to 0.43 V off, the search ended
* far from 0.28 V and stopped the run. The swing row then gets no value and fails.
if $output_cm_offset_mv < 100
  let difference = 280/$slope
  set difference = "$&difference"
  set last_difference = 0
  set last_output = 0
  repeat 6
    alter vdifference dc = $difference
    op
    let output = v(outp) - v(outn)
    let next = $difference + (0.28 - output)*($difference - $last_difference)/(output - $last_output)
    set last_difference = $difference
    set last_output = "$&output"
    set difference = "$&next"
  end
  echo "swing_output_v = $last_output"
  let miss = abs($last_output - 0.28)
  if miss > 0.002
    echo "Error: swing point not reached, differential output $last_output V"
  end
  ac dec 10 1 1e9
  let gain = db(v(outp) - v(outn))
  meas ac gain_swing_db find gain at=10
else
  echo "swing point not searched, output common mode $output_cm V"
end
.endc
.end

ota loop gain with the integrator loads in both phases
.param period={1/fclk} width={period/2-4n}
.csparam vrefn_level = {vrefn}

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
vstage1_source stage1_supply 0 {vicm}
rstage1 stage1_supply stage1_level 1k

xbias vdd 0 ota1_bias ota2_bias cgm_bias

* FIRST INTEGRATOR LOADS
xota1 first_inp first_inn first_outp first_outn phi1 phi1b phi2 phi2b vrefp vrefn ota1_bias first_cmfb vdd 0 ota
vinject_first_p first_inp first_sump dc 0 ac 0
vinject_first_n first_inn first_sumn dc 0 ac 0
iinject_first_p 0 first_sump dc 0 ac 0
iinject_first_n 0 first_sumn dc 0 ac 0
icm_first_p 0 first_outp dc 0 ac 0
icm_first_n 0 first_outn dc 0 ac 0

* Ci1, 10 pF
xci1_p first_sumn first_outp cap_cmim w=81.6u l=81.6u
xci1_n first_sump first_outn cap_cmim w=81.6u l=81.6u
* Cs1, 1.5 pF, its input plate held at vrefn so that it only moves charge to and from vrefn
xsumming1_p first_sump phi2 first_plate_p 0 sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xbottom1_p first_plate_p phi1 vrefn 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcs1_p first_plate_p first_input_p cap_cmim w=31.6u l=31.6u
xreference1_p first_input_p vdd vrefn 0 sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xsumming1_n first_sumn phi2 first_plate_n 0 sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xbottom1_n first_plate_n phi1 vrefn 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcs1_n first_plate_n first_input_n cap_cmim w=31.6u l=31.6u
xreference1_n first_input_n vdd vrefn 0 sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
* Cs2 and Cd2, 0.4 pF, sampling the first integrator in phase 1
xsample_np first_outp phi1 cs2_top_p 0 sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xsample_pp first_outp phi1b cs2_top_p vdd sg13_lv_pmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xcs2_p cs2_bottom_p cs2_top_p cap_cmim w=16.3u l=16.3u
xcs2_bottom_p cs2_bottom_p phi1 vrefn 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcs2_return_p cs2_top_p phi2 vrefn 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsample_nn first_outn phi1 cs2_top_n 0 sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xsample_pn first_outn phi1b cs2_top_n vdd sg13_lv_pmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xcs2_n cs2_bottom_n cs2_top_n cap_cmim w=16.3u l=16.3u
xcs2_bottom_n cs2_bottom_n phi1 vrefn 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcs2_return_n cs2_top_n phi2 vrefn 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
cwire1_p first_outp 0 8f ; estimate, output wiring
cwire1_n first_outn 0 8f ; estimate, output wiring
csum1_p first_sump 0 5f ; estimate, summing node wiring
csum1_n first_sumn 0 5f ; estimate, summing node wiring

* SECOND INTEGRATOR LOADS
xota2 second_inp second_inn second_outp second_outn phi1 phi1b phi2 phi2b vrefp vrefn ota2_bias second_cmfb vdd 0 ota
vinject_second_p second_inp second_sump dc 0 ac 0
vinject_second_n second_inn second_sumn dc 0 ac 0
iinject_second_p 0 second_sump dc 0 ac 0
iinject_second_n 0 second_sumn dc 0 ac 0
icm_second_p 0 second_outp dc 0 ac 0
icm_second_n 0 second_outn dc 0 ac 0

* Ci2, 0.8 pF
xci2_p second_sumn second_outp cap_cmim w=23u l=23u
xci2_n second_sump second_outn cap_cmim w=23u l=23u
* Cs2 and Cd2 on a shared summing-side plate
xsumming2_p second_sump phi2 second_plate_p 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbottom2_p second_plate_p phi1 vrefn 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcs2b_p second_plate_p sample_plate_p cap_cmim w=13.5u l=13.5u
xcd2_p second_plate_p dac_plate_p cap_cmim w=8.9u l=8.9u
xsumming2_n second_sumn phi2 second_plate_n 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbottom2_n second_plate_n phi1 vrefn 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcs2b_n second_plate_n sample_plate_n cap_cmim w=13.5u l=13.5u
xcd2_n second_plate_n dac_plate_n cap_cmim w=8.9u l=8.9u
* sample plates take the first integrator level in phase 1 and are shorted together in phase 2
xstage1_np stage1_level phi1 sample_plate_p 0 sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xstage1_pp stage1_level phi1b sample_plate_p vdd sg13_lv_pmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xstage1_nn stage1_level phi1 sample_plate_n 0 sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xstage1_pn stage1_level phi1b sample_plate_n vdd sg13_lv_pmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xshort_n sample_plate_n phi2 sample_plate_p 0 sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xshort_p sample_plate_n phi2b sample_plate_p vdd sg13_lv_pmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
* dac plates take the first integrator level in both phases
* The real plates go to VREFP and VREFN in phase 2, which adds a differential step each clock that
* this open bench could not return. The 0.5 V level keeps their common mode, which sets the summing
* nodes of the second stage.
xdac_stage1_np stage1_level phi1 dac_plate_p 0 sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xdac_stage1_pp stage1_level phi1b dac_plate_p vdd sg13_lv_pmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xdac_stage1_nn stage1_level phi1 dac_plate_n 0 sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xdac_stage1_pn stage1_level phi1b dac_plate_n vdd sg13_lv_pmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xdac_return_np stage1_level phi2 dac_plate_p 0 sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xdac_return_pp stage1_level phi2b dac_plate_p vdd sg13_lv_pmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xdac_return_nn stage1_level phi2 dac_plate_n 0 sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xdac_return_pn stage1_level phi2b dac_plate_n vdd sg13_lv_pmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
ccomparator_p second_outp 0 20f ; estimate, comparator input
ccomparator_n second_outn 0 20f ; estimate, comparator input
cwire2_p second_outp 0 8f ; estimate, output wiring
cwire2_n second_outn 0 8f ; estimate, output wiring
csum2_p second_sump 0 5f ; estimate, summing node wiring
csum2_n second_sumn 0 5f ; estimate, summing node wiring

* HOLDS
* The input holds are 1 Mohm. At 100 Mohm the operating point of phase 2 at typical found a second
* solution with the inputs at 0.35 V once the booster raised the gain to 70 dB. At the loop
* crossing the summing node has about 0.2 kohm to ground through Ci1 and Cs1, so 1 Mohm does not
* move the margins. Each hold source is trimmed until its net sits at the value found, and a slow
* common-mode servo keeps each output common mode at the value found. A trim larger than 10 mV
* means that the op landed away from the transient's levels, so it is skipped.
vhold_first_p hold_first_p 0 {vrefn}
rhold_first_p hold_first_p first_inp 1e6
vhold_first_n hold_first_n 0 {vrefn}
rhold_first_n hold_first_n first_inn 1e6
vhold_second_p hold_second_p 0 {vrefn}
rhold_second_p hold_second_p second_inp 1e6
vhold_second_n hold_second_n 0 {vrefn}
rhold_second_n hold_second_n second_inn 1e6

vcmfb_first first_level 0 {vdd-0.45}
vocm_first first_target 0 0.5
eocm_first first_ocm 0 value={(v(first_outp) + v(first_outn))/2}
eservo_first first_servo first_level first_ocm first_target 0
rcmfb_first first_servo first_cmfb 1e8
vcmfb_second second_level 0 {vdd-0.4}
vocm_second second_target 0 0.5
eocm_second second_ocm 0 value={(v(second_outp) + v(second_outn))/2}
eservo_second second_servo second_level second_ocm second_target 0
rcmfb_second second_servo second_cmfb 1e8

* OPERATING POINT
* Each op and ac below solves the operating point again. The nodesets start every solution from the
* levels that the clocked transient reaches. Only the start of the clocked transient comes from
* ngspice's transient fallback, and it is read 8 us later.
.nodeset v(first_outp)=0.5 v(first_outn)=0.5 v(first_inp)={vrefn} v(first_inn)={vrefn} v(first_cmfb)={vdd-0.45}
.nodeset v(second_outp)=0.5 v(second_outn)=0.5 v(second_inp)={vrefn} v(second_inn)={vrefn} v(second_cmfb)={vdd-0.4}
* The boosted cascodes gave a second solution at ff, 1.32 V and -40 C in phase 2, with the outputs
* 15 mV high and no booster crossing, so the fold nodes and booster outputs start near their levels.
.nodeset v(xota1.foldp)=0.18 v(xota1.foldn)=0.18 v(xota1.boost_gate_p)=0.5 v(xota1.boost_gate_n)=0.5
.nodeset v(xota2.foldp)=0.14 v(xota2.foldn)=0.14 v(xota2.boost_gate_p)=0.42 v(xota2.boost_gate_n)=0.42

* common-mode loop broken for ac by a 1 F capacitor from cmfb to ground, switched in by alter
ckill_first first_cmfb first_kill 1e-18
rkill_first first_kill 0 1
ckill_second second_cmfb second_kill 1e-18
rkill_second second_kill 0 1

* Booster loops, broken for ac as the common-mode loop is: a current into each booster output, and a
* 1 F capacitor that holds the booster's input (the follower output) still, switched in by alter. A
* top-level element reaches a net inside an OTA by its flattened name.
iboost_first_p 0 xota1.boost_gate_p dc 0 ac 0
iboost_first_n 0 xota1.boost_gate_n dc 0 ac 0
iboost_second_p 0 xota2.boost_gate_p dc 0 ac 0
iboost_second_n 0 xota2.boost_gate_n dc 0 ac 0
ckill_boost_first_p xota1.follow_p boost_kill_first_p 1e-18
rkill_boost_first_p boost_kill_first_p 0 1
ckill_boost_first_n xota1.follow_n boost_kill_first_n 1e-18
rkill_boost_first_n boost_kill_first_n 0 1
ckill_boost_second_p xota2.follow_p boost_kill_second_p 1e-18
rkill_boost_second_p boost_kill_second_p 0 1
ckill_boost_second_n xota2.follow_n boost_kill_second_n 1e-18
rkill_boost_second_n boost_kill_second_n 0 1
.control
save vdd first_inp first_inn first_sump first_sumn first_outp first_outn first_cmfb vinject_first_p#branch vinject_first_n#branch vhold_first_p#branch vhold_first_n#branch vcmfb_first#branch second_inp second_inn second_sump second_sumn second_outp second_outn second_cmfb vinject_second_p#branch vinject_second_n#branch vhold_second_p#branch vhold_second_n#branch vcmfb_second#branch
+ xota1.boost_gate_p xota1.boost_gate_n xota2.boost_gate_p xota2.boost_gate_n
tran 0.5n 8.0078125u
let high = vecmax(v(vdd))
set high = "$&high"

* values found at the end of each phase
meas tran first_inp_1 find v(first_inp) at=7.9075u
set first_inp_1 = "$&first_inp_1"
meas tran first_inn_1 find v(first_inn) at=7.9075u
set first_inn_1 = "$&first_inn_1"
meas tran first_cmfb_1 find v(first_cmfb) at=7.9075u
set first_cmfb_1 = "$&first_cmfb_1"
let first_ocm = (v(first_outp) + v(first_outn))/2
meas tran first_ocm_1 find first_ocm at=7.9075u
set first_ocm_1 = "$&first_ocm_1"
meas tran second_inp_1 find v(second_inp) at=7.9075u
set second_inp_1 = "$&second_inp_1"
meas tran second_inn_1 find v(second_inn) at=7.9075u
set second_inn_1 = "$&second_inn_1"
meas tran second_cmfb_1 find v(second_cmfb) at=7.9075u
set second_cmfb_1 = "$&second_cmfb_1"
let second_ocm = (v(second_outp) + v(second_outn))/2
meas tran second_ocm_1 find second_ocm at=7.9075u
set second_ocm_1 = "$&second_ocm_1"
meas tran first_inp_2 find v(first_inp) at=8.0055u
set first_inp_2 = "$&first_inp_2"
meas tran first_inn_2 find v(first_inn) at=8.0055u
set first_inn_2 = "$&first_inn_2"
meas tran first_cmfb_2 find v(first_cmfb) at=8.0055u
set first_cmfb_2 = "$&first_cmfb_2"
let first_ocm = (v(first_outp) + v(first_outn))/2
meas tran first_ocm_2 find first_ocm at=8.0055u
set first_ocm_2 = "$&first_ocm_2"
meas tran second_inp_2 find v(second_inp) at=8.0055u
set second_inp_2 = "$&second_inp_2"
meas tran second_inn_2 find v(second_inn) at=8.0055u
set second_inn_2 = "$&second_inn_2"
meas tran second_cmfb_2 find v(second_cmfb) at=8.0055u
set second_cmfb_2 = "$&second_cmfb_2"
let second_ocm = (v(second_outp) + v(second_outn))/2
meas tran second_ocm_2 find second_ocm at=8.0055u
set second_ocm_2 = "$&second_ocm_2"

* summing nodes at VREFN before the hold
let first_input_offset = abs((first_inp_2 + first_inn_2) / 2 - vrefn_level)
let second_input_offset = abs((second_inp_2 + second_inn_2) / 2 - vrefn_level)
if first_input_offset > 0.03
  echo "Error: ota1 input common mode $&first_input_offset V off VREFN in phase 2"
end
if second_input_offset > 0.03
  echo "Error: ota2 input common mode $&second_input_offset V off VREFN in phase 2"
end

* PHASE 1
alter vphi1 dc = $high
alter vphi2b dc = $high
alter vphi2 dc = 0
alter vphi1b dc = 0
alter vocm_first dc = $first_ocm_1
alter @eservo_first[gain] = 10
alter vocm_second dc = $second_ocm_1
alter @eservo_second[gain] = 10
set hold_first_p = $first_inp_1
alter vhold_first_p dc = $hold_first_p
set hold_first_n = $first_inn_1
alter vhold_first_n dc = $hold_first_n
alter vcmfb_first dc = $first_cmfb_1
set hold_second_p = $second_inp_1
alter vhold_second_p dc = $hold_second_p
set hold_second_n = $second_inn_1
alter vhold_second_n dc = $hold_second_n
alter vcmfb_second dc = $second_cmfb_1
op
let miss = $first_inp_1 - v(first_inp)
if abs(miss) > 0.01
  let miss = 0
end
let hold = $hold_first_p + miss
set hold_first_p = "$&hold"
alter vhold_first_p dc = $hold_first_p
let miss = $first_inn_1 - v(first_inn)
if abs(miss) > 0.01
  let miss = 0
end
let hold = $hold_first_n + miss
set hold_first_n = "$&hold"
alter vhold_first_n dc = $hold_first_n
let miss = $second_inp_1 - v(second_inp)
if abs(miss) > 0.01
  let miss = 0
end
let hold = $hold_second_p + miss
set hold_second_p = "$&hold"
alter vhold_second_p dc = $hold_second_p
let miss = $second_inn_1 - v(second_inn)
if abs(miss) > 0.01
  let miss = 0
end
let hold = $hold_second_n + miss
set hold_second_n = "$&hold"
alter vhold_second_n dc = $hold_second_n
op
let ocm = (v(first_outp) + v(first_outn))/2
let vod = v(first_outp) - v(first_outn)
echo "output_cm_ota1_phase1 = $&ocm"
echo "output_dm_ota1_phase1 = $&vod"
if abs(ocm - 0.5) > 0.01
  echo "Error: ota1 output common mode $&ocm V in phase 1, more than 10 mV from 0.5 V"
end
let ocm = (v(second_outp) + v(second_outn))/2
let vod = v(second_outp) - v(second_outn)
echo "output_cm_ota2_phase1 = $&ocm"
echo "output_dm_ota2_phase1 = $&vod"
if abs(ocm - 0.5) > 0.01
  echo "Error: ota2 output common mode $&ocm V in phase 1, more than 10 mV from 0.5 V"
end

* differential loop, voltage injection
alter @vinject_first_p[acmag] = 1
alter @vinject_first_n[acmag] = 1
alter @vinject_first_n[acphase] = 180
alter @vinject_second_p[acmag] = 1
alter @vinject_second_n[acmag] = 1
alter @vinject_second_n[acphase] = 180
ac dec 40 100k 3g
let tv_first = -(v(first_sump) - v(first_sumn))/(v(first_inp) - v(first_inn))
let tv_second = -(v(second_sump) - v(second_sumn))/(v(second_inp) - v(second_inn))
set voltage_plot = $curplot

* differential loop, current injection
alter @vinject_first_p[acmag] = 0
alter @vinject_first_n[acmag] = 0
alter @iinject_first_p[acmag] = 1
alter @iinject_first_n[acmag] = 1
alter @iinject_first_n[acphase] = 180
alter @vinject_second_p[acmag] = 0
alter @vinject_second_n[acmag] = 0
alter @iinject_second_p[acmag] = 1
alter @iinject_second_n[acmag] = 1
alter @iinject_second_n[acphase] = 180
ac dec 40 100k 3g
let through = vinject_first_p#branch - vinject_first_n#branch
let ti = (2 + through)/(-through)
let tv = {$voltage_plot}.tv_first
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
let crossing = 0
meas ac crossing when loop_mag=1 fall=1
let margin = 180 + loop_phase
meas ac margin_at find margin at=crossing
if crossing = 0
  echo "Error: no unity loop gain crossing for pm_ota1_phase1"
end
echo "pm_ota1_phase1_deg = $&margin_at"
set pm_ota1_phase1 = "$&margin_at"
let through = vinject_second_p#branch - vinject_second_n#branch
let ti = (2 + through)/(-through)
let tv = {$voltage_plot}.tv_second
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
let crossing = 0
meas ac crossing when loop_mag=1 fall=1
let margin = 180 + loop_phase
meas ac margin_at find margin at=crossing
if crossing = 0
  echo "Error: no unity loop gain crossing for pm_ota2_phase1"
end
echo "pm_ota2_phase1_deg = $&margin_at"
set pm_ota2_phase1 = "$&margin_at"
alter @iinject_first_p[acmag] = 0
alter @iinject_first_n[acmag] = 0
alter @iinject_second_p[acmag] = 0
alter @iinject_second_n[acmag] = 0

* common-mode loop from the output impedance with cmfb free and grounded for ac
alter @icm_first_p[acmag] = 1
alter @icm_first_n[acmag] = 1
alter @icm_second_p[acmag] = 1
alter @icm_second_n[acmag] = 1
ac dec 40 100k 3g
let zc_first = (v(first_outp) + v(first_outn))/2
let zc_second = (v(second_outp) + v(second_outn))/2
set closed_plot = $curplot
alter ckill_first = 1
alter ckill_second = 1
ac dec 40 100k 3g
let loop = ((v(first_outp) + v(first_outn))/2)/{$closed_plot}.zc_first - 1
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
let crossing = 0
meas ac crossing when loop_mag=1 fall=1
let margin = 180 + loop_phase
meas ac margin_at find margin at=crossing
if crossing = 0
  echo "Error: no unity loop gain crossing for cm_pm_ota1_phase1"
end
echo "cm_pm_ota1_phase1_deg = $&margin_at"
set cm_pm_ota1_phase1 = "$&margin_at"
let loop = ((v(second_outp) + v(second_outn))/2)/{$closed_plot}.zc_second - 1
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
let crossing = 0
meas ac crossing when loop_mag=1 fall=1
let margin = 180 + loop_phase
meas ac margin_at find margin at=crossing
if crossing = 0
  echo "Error: no unity loop gain crossing for cm_pm_ota2_phase1"
end
echo "cm_pm_ota2_phase1_deg = $&margin_at"
set cm_pm_ota2_phase1 = "$&margin_at"
alter ckill_first = 1e-18
alter @icm_first_p[acmag] = 0
alter @icm_first_n[acmag] = 0
alter ckill_second = 1e-18
alter @icm_second_p[acmag] = 0
alter @icm_second_n[acmag] = 0

* PHASE 2
alter vphi2 dc = $high
alter vphi1b dc = $high
alter vphi1 dc = 0
alter vphi2b dc = 0
alter vocm_first dc = $first_ocm_2
alter @eservo_first[gain] = 10
alter vocm_second dc = $second_ocm_2
alter @eservo_second[gain] = 10
set hold_first_p = $first_inp_2
alter vhold_first_p dc = $hold_first_p
set hold_first_n = $first_inn_2
alter vhold_first_n dc = $hold_first_n
alter vcmfb_first dc = $first_cmfb_2
set hold_second_p = $second_inp_2
alter vhold_second_p dc = $hold_second_p
set hold_second_n = $second_inn_2
alter vhold_second_n dc = $hold_second_n
alter vcmfb_second dc = $second_cmfb_2
op
let miss = $first_inp_2 - v(first_inp)
if abs(miss) > 0.01
  let miss = 0
end
let hold = $hold_first_p + miss
set hold_first_p = "$&hold"
alter vhold_first_p dc = $hold_first_p
let miss = $first_inn_2 - v(first_inn)
if abs(miss) > 0.01
  let miss = 0
end
let hold = $hold_first_n + miss
set hold_first_n = "$&hold"
alter vhold_first_n dc = $hold_first_n
let miss = $second_inp_2 - v(second_inp)
if abs(miss) > 0.01
  let miss = 0
end
let hold = $hold_second_p + miss
set hold_second_p = "$&hold"
alter vhold_second_p dc = $hold_second_p
let miss = $second_inn_2 - v(second_inn)
if abs(miss) > 0.01
  let miss = 0
end
let hold = $hold_second_n + miss
set hold_second_n = "$&hold"
alter vhold_second_n dc = $hold_second_n
op
let ocm = (v(first_outp) + v(first_outn))/2
let vod = v(first_outp) - v(first_outn)
echo "output_cm_ota1_phase2 = $&ocm"
echo "output_dm_ota1_phase2 = $&vod"
if abs(ocm - 0.5) > 0.01
  echo "Error: ota1 output common mode $&ocm V in phase 2, more than 10 mV from 0.5 V"
end
let ocm = (v(second_outp) + v(second_outn))/2
let vod = v(second_outp) - v(second_outn)
echo "output_cm_ota2_phase2 = $&ocm"
echo "output_dm_ota2_phase2 = $&vod"
if abs(ocm - 0.5) > 0.01
  echo "Error: ota2 output common mode $&ocm V in phase 2, more than 10 mV from 0.5 V"
end

* differential loop, voltage injection
alter @vinject_first_p[acmag] = 1
alter @vinject_first_n[acmag] = 1
alter @vinject_first_n[acphase] = 180
alter @vinject_second_p[acmag] = 1
alter @vinject_second_n[acmag] = 1
alter @vinject_second_n[acphase] = 180
ac dec 40 100k 3g
let tv_first = -(v(first_sump) - v(first_sumn))/(v(first_inp) - v(first_inn))
let tv_second = -(v(second_sump) - v(second_sumn))/(v(second_inp) - v(second_inn))
set voltage_plot = $curplot

* differential loop, current injection
alter @vinject_first_p[acmag] = 0
alter @vinject_first_n[acmag] = 0
alter @iinject_first_p[acmag] = 1
alter @iinject_first_n[acmag] = 1
alter @iinject_first_n[acphase] = 180
alter @vinject_second_p[acmag] = 0
alter @vinject_second_n[acmag] = 0
alter @iinject_second_p[acmag] = 1
alter @iinject_second_n[acmag] = 1
alter @iinject_second_n[acphase] = 180
ac dec 40 100k 3g
let through = vinject_first_p#branch - vinject_first_n#branch
let ti = (2 + through)/(-through)
let tv = {$voltage_plot}.tv_first
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
let crossing = 0
meas ac crossing when loop_mag=1 fall=1
let margin = 180 + loop_phase
meas ac margin_at find margin at=crossing
if crossing = 0
  echo "Error: no unity loop gain crossing for pm_ota1_phase2"
end
echo "pm_ota1_phase2_deg = $&margin_at"
set pm_ota1_phase2 = "$&margin_at"
let closed = mag(loop/(1 + loop))
let bandwidth = 0
meas ac bandwidth when closed=0.7071 fall=1
if bandwidth = 0
  echo "Error: no closed-loop bandwidth for ota1 in phase 2"
end
let bandwidth_mhz = bandwidth/1e6
echo "closed_loop_bandwidth_ota1_mhz = $&bandwidth_mhz"
set bandwidth_ota1 = "$&bandwidth_mhz"
let through = vinject_second_p#branch - vinject_second_n#branch
let ti = (2 + through)/(-through)
let tv = {$voltage_plot}.tv_second
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
let crossing = 0
meas ac crossing when loop_mag=1 fall=1
let margin = 180 + loop_phase
meas ac margin_at find margin at=crossing
if crossing = 0
  echo "Error: no unity loop gain crossing for pm_ota2_phase2"
end
echo "pm_ota2_phase2_deg = $&margin_at"
set pm_ota2_phase2 = "$&margin_at"
let closed = mag(loop/(1 + loop))
let bandwidth = 0
meas ac bandwidth when closed=0.7071 fall=1
if bandwidth = 0
  echo "Error: no closed-loop bandwidth for ota2 in phase 2"
end
let bandwidth_mhz = bandwidth/1e6
echo "closed_loop_bandwidth_ota2_mhz = $&bandwidth_mhz"
set bandwidth_ota2 = "$&bandwidth_mhz"
alter @iinject_first_p[acmag] = 0
alter @iinject_first_n[acmag] = 0
alter @iinject_second_p[acmag] = 0
alter @iinject_second_n[acmag] = 0

* common-mode loop from the output impedance with cmfb free and grounded for ac
alter @icm_first_p[acmag] = 1
alter @icm_first_n[acmag] = 1
alter @icm_second_p[acmag] = 1
alter @icm_second_n[acmag] = 1
ac dec 40 100k 3g
let zc_first = (v(first_outp) + v(first_outn))/2
let zc_second = (v(second_outp) + v(second_outn))/2
set closed_plot = $curplot
alter ckill_first = 1
alter ckill_second = 1
ac dec 40 100k 3g
let loop = ((v(first_outp) + v(first_outn))/2)/{$closed_plot}.zc_first - 1
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
let crossing = 0
meas ac crossing when loop_mag=1 fall=1
let margin = 180 + loop_phase
meas ac margin_at find margin at=crossing
if crossing = 0
  echo "Error: no unity loop gain crossing for cm_pm_ota1_phase2"
end
echo "cm_pm_ota1_phase2_deg = $&margin_at"
set cm_pm_ota1_phase2 = "$&margin_at"
let loop = ((v(second_outp) + v(second_outn))/2)/{$closed_plot}.zc_second - 1
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
let crossing = 0
meas ac crossing when loop_mag=1 fall=1
let margin = 180 + loop_phase
meas ac margin_at find margin at=crossing
if crossing = 0
  echo "Error: no unity loop gain crossing for cm_pm_ota2_phase2"
end
echo "cm_pm_ota2_phase2_deg = $&margin_at"
set cm_pm_ota2_phase2 = "$&margin_at"
alter ckill_first = 1e-18
alter @icm_first_p[acmag] = 0
alter @icm_first_n[acmag] = 0
alter ckill_second = 1e-18
alter @icm_second_p[acmag] = 0
alter @icm_second_n[acmag] = 0

* booster loops from the impedance at each booster output, with the booster input free and held
alter @iboost_first_p[acmag] = 1
alter @iboost_second_p[acmag] = 1
alter @iboost_first_n[acmag] = 1
alter @iboost_second_n[acmag] = 1
ac dec 40 100k 3g
let zb_first_p = v(xota1.boost_gate_p)
let zb_first_n = v(xota1.boost_gate_n)
let zb_second_p = v(xota2.boost_gate_p)
let zb_second_n = v(xota2.boost_gate_n)
set boost_plot = $curplot
alter ckill_boost_first_p = 1
alter ckill_boost_first_n = 1
alter ckill_boost_second_p = 1
alter ckill_boost_second_n = 1
ac dec 40 100k 3g
let loop = v(xota1.boost_gate_p)/{$boost_plot}.zb_first_p - 1
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
let crossing = 0
meas ac crossing when loop_mag=1 fall=1
let margin = 180 + loop_phase
meas ac margin_at find margin at=crossing
if crossing = 0
  echo "Error: no unity loop gain crossing for booster_ota1_p"
end
let crossing_mhz = crossing/1e6
echo "booster_ota1_p_mhz = $&crossing_mhz"
echo "booster_pm_ota1_p_deg = $&margin_at"
set booster_ota1_p = "$&crossing_mhz"
set booster_pm_ota1_p = "$&margin_at"
let loop = v(xota1.boost_gate_n)/{$boost_plot}.zb_first_n - 1
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
let crossing = 0
meas ac crossing when loop_mag=1 fall=1
let margin = 180 + loop_phase
meas ac margin_at find margin at=crossing
if crossing = 0
  echo "Error: no unity loop gain crossing for booster_ota1_n"
end
let crossing_mhz = crossing/1e6
echo "booster_ota1_n_mhz = $&crossing_mhz"
echo "booster_pm_ota1_n_deg = $&margin_at"
set booster_ota1_n = "$&crossing_mhz"
set booster_pm_ota1_n = "$&margin_at"
let loop = v(xota2.boost_gate_p)/{$boost_plot}.zb_second_p - 1
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
let crossing = 0
meas ac crossing when loop_mag=1 fall=1
let margin = 180 + loop_phase
meas ac margin_at find margin at=crossing
if crossing = 0
  echo "Error: no unity loop gain crossing for booster_ota2_p"
end
let crossing_mhz = crossing/1e6
echo "booster_ota2_p_mhz = $&crossing_mhz"
echo "booster_pm_ota2_p_deg = $&margin_at"
set booster_ota2_p = "$&crossing_mhz"
set booster_pm_ota2_p = "$&margin_at"
let loop = v(xota2.boost_gate_n)/{$boost_plot}.zb_second_n - 1
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
let crossing = 0
meas ac crossing when loop_mag=1 fall=1
let margin = 180 + loop_phase
meas ac margin_at find margin at=crossing
if crossing = 0
  echo "Error: no unity loop gain crossing for booster_ota2_n"
end
let crossing_mhz = crossing/1e6
echo "booster_ota2_n_mhz = $&crossing_mhz"
echo "booster_pm_ota2_n_deg = $&margin_at"
set booster_ota2_n = "$&crossing_mhz"
set booster_pm_ota2_n = "$&margin_at"
alter ckill_boost_first_p = 1e-18
alter ckill_boost_first_n = 1e-18
alter ckill_boost_second_p = 1e-18
alter ckill_boost_second_n = 1e-18
alter @iboost_first_p[acmag] = 0
alter @iboost_second_p[acmag] = 0
alter @iboost_first_n[acmag] = 0
alter @iboost_second_n[acmag] = 0

* WORST CASES
let pm_deg = $pm_ota1_phase1
let cm_pm_deg = $cm_pm_ota1_phase1
foreach value $pm_ota1_phase2 $pm_ota2_phase1 $pm_ota2_phase2
  if $value < pm_deg
    let pm_deg = $value
  end
end
foreach value $cm_pm_ota1_phase2 $cm_pm_ota2_phase1 $cm_pm_ota2_phase2
  if $value < cm_pm_deg
    let cm_pm_deg = $value
  end
end
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"

* booster against the loop in phase 2: the slower booster of each OTA over that OTA's bandwidth
let booster_mhz = min(min($booster_ota1_p, $booster_ota1_n), min($booster_ota2_p, $booster_ota2_n))
let booster_pm_deg = min(min($booster_pm_ota1_p, $booster_pm_ota1_n), min($booster_pm_ota2_p, $booster_pm_ota2_n))
let ratio_ota1 = min($booster_ota1_p, $booster_ota1_n) / $bandwidth_ota1
let ratio_ota2 = min($booster_ota2_p, $booster_ota2_n) / $bandwidth_ota2
let booster_ratio = min(ratio_ota1, ratio_ota2)
let bandwidth_mhz = max($bandwidth_ota1, $bandwidth_ota2)
echo "booster_ratio_ota1 = $&ratio_ota1"
echo "booster_ratio_ota2 = $&ratio_ota2"
echo "booster_mhz = $&booster_mhz"
echo "closed_loop_bandwidth_mhz = $&bandwidth_mhz"
echo "booster_ratio = $&booster_ratio"
echo "booster_pm_deg = $&booster_pm_deg"
.endc
.end

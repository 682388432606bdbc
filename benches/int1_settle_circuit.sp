* ONE RUN
* Steps are taken per side as the input level less the reference level, in the order -0.6, -0.3,
* +0.6, +0.3, -0.45, +0.45, -0.15 and +0.15 V. A negative step uses q = 1 (positive plate to
* VREFP), a positive one q = 0. Warm-up clocks and the last neutral one sample VREFP with q = 1,
* a step of zero.
.subckt settling_copy outp outn phi2 params: ratio=1 shift=0 clocks=9

* supply
vsupply vdd 0 {vdd}

* references, 10 ohm and decoupling
vrefp_source vrefp_supply 0 {vrefp}
rrefp vrefp_supply vrefp 10
crefp vrefp 0 1n
vrefn_source vrefn_supply 0 {vrefn}
rrefn vrefn_supply vrefn 10
crefn vrefn 0 1n

* clock, warm-up at four times the rate, neutral clocks, then the measured ones up to the last
* sample, 50 ohm and 1 ns edges
vwarm_clock warm_clock 0 pulse(0 {vdd} {shift + lead} 1n 1n {period / 8 - 1n} {period / 4} {warm})
vneutral_clock neutral_clock warm_clock pulse(0 {vdd} {shift + start} 1n 1n {period / 2 - 1n} {period} {neutral})
vmeasured_clock clock_source neutral_clock pulse(0 {vdd} {shift + start + neutral * period} 1n 1n
+ {ratio * period / 2 - 1n} {ratio * period} {clocks})
rclock clock_source clk 50

* positive input, changed 10 ns into the phase 2 before the clock that samples it
* The first neutral clock integrates the preset, a step of preset / 0.3 per side with q = 0, where
* 0.3 is twice Cs1 / Ci1.
vinput input_source 0 pwl(0 {vrefp}
+ {shift + start - period / 8 + 10n} {vrefp}
+ {shift + start - period / 8 + 11n} {vrefn + preset / 0.3}
+ {shift + start + period / 2 + 10n} {vrefn + preset / 0.3}
+ {shift + start + period / 2 + 11n} {vrefp}
+ {shift + start + neutral * period - period / 2 + 10n} {vrefp}
+ {shift + start + neutral * period - period / 2 + 11n} {vrefp - 0.6}
+ {shift + start + (neutral + 0.5 * ratio) * period + 10n} {vrefp - 0.6}
+ {shift + start + (neutral + 0.5 * ratio) * period + 11n} {vrefp - 0.3}
+ {shift + start + (neutral + 1.5 * ratio) * period + 10n} {vrefp - 0.3}
+ {shift + start + (neutral + 1.5 * ratio) * period + 11n} {vrefn + 0.6}
+ {shift + start + (neutral + 2.5 * ratio) * period + 10n} {vrefn + 0.6}
+ {shift + start + (neutral + 2.5 * ratio) * period + 11n} {vrefn + 0.3}
+ {shift + start + (neutral + 3.5 * ratio) * period + 10n} {vrefn + 0.3}
+ {shift + start + (neutral + 3.5 * ratio) * period + 11n} {vrefp - 0.45}
+ {shift + start + (neutral + 4.5 * ratio) * period + 10n} {vrefp - 0.45}
+ {shift + start + (neutral + 4.5 * ratio) * period + 11n} {vrefn + 0.45}
+ {shift + start + (neutral + 5.5 * ratio) * period + 10n} {vrefn + 0.45}
+ {shift + start + (neutral + 5.5 * ratio) * period + 11n} {vrefp - 0.15}
+ {shift + start + (neutral + 6.5 * ratio) * period + 10n} {vrefp - 0.15}
+ {shift + start + (neutral + 6.5 * ratio) * period + 11n} {vrefn + 0.15})
rinp input_source inp 1k
binverse inverse_source 0 v = {vrefp + vrefn} - v(input_source)
rinn inverse_source inn 1k

* bit, changed 10 ns into the phase 1 of its clock as the comparator would
vbit bit_pattern 0 pwl(0 1
+ {shift + start + 10n} 1
+ {shift + start + 11n} 0
+ {shift + start + period + 10n} 0
+ {shift + start + period + 11n} 1
+ {shift + start + (neutral + 2 * ratio) * period + 10n} 1
+ {shift + start + (neutral + 2 * ratio) * period + 11n} 0
+ {shift + start + (neutral + 4 * ratio) * period + 10n} 0
+ {shift + start + (neutral + 4 * ratio) * period + 11n} 1
+ {shift + start + (neutral + 5 * ratio) * period + 10n} 1
+ {shift + start + (neutral + 5 * ratio) * period + 11n} 0
+ {shift + start + (neutral + 6 * ratio) * period + 10n} 0
+ {shift + start + (neutral + 6 * ratio) * period + 11n} 1
+ {shift + start + (neutral + 7 * ratio) * period + 10n} 1
+ {shift + start + (neutral + 7 * ratio) * period + 11n} 0)
bbit bit_source 0 v = v(vdd) * v(bit_pattern)
rbit bit_source q 100
binverse_bit inverse_bit_source 0 v = v(vdd) * (1 - v(bit_pattern))
rinverse_bit inverse_bit_source qb 100

* blocks
xbias vdd 0 ota1_bias vdd cgm_bias
xclock clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd 0 clock_gen
xdac q qb phi2d vdd 0 positive_vrefp_b positive_vrefn negative_vrefp_b negative_vrefn dac_drive
xintegrator inp inn outp outn phi1 phi1b phi1d phi1db phi2 phi2b
+ positive_vrefp_b positive_vrefn negative_vrefp_b negative_vrefn vrefp vrefn ota1_bias cmfb vdd 0 integrator1


* second-stage sampling load, its summing node taken as VREFN
xload_p outp load_plate_p phi1d phi1db vdd 0 output_switch
xload_n outn load_plate_n phi1d phi1db vdd 0 output_switch
xload_short load_plate_n load_plate_p phi2d phi2db vdd 0 output_switch
* Cs2, 7 units a side as drawn in integrator2, upper plate on the summing side
xload_sample_p1 load_bottom_p load_plate_p cap_cmim w=5.11u l=5.11u
xload_sample_p2 load_bottom_p load_plate_p cap_cmim w=5.11u l=5.11u
xload_sample_p3 load_bottom_p load_plate_p cap_cmim w=5.11u l=5.11u
xload_sample_p4 load_bottom_p load_plate_p cap_cmim w=5.11u l=5.11u
xload_sample_p5 load_bottom_p load_plate_p cap_cmim w=5.11u l=5.11u
xload_sample_p6 load_bottom_p load_plate_p cap_cmim w=5.11u l=5.11u
xload_sample_p7 load_bottom_p load_plate_p cap_cmim w=5.11u l=5.11u
xload_sample_n1 load_bottom_n load_plate_n cap_cmim w=5.11u l=5.11u
xload_sample_n2 load_bottom_n load_plate_n cap_cmim w=5.11u l=5.11u
xload_sample_n3 load_bottom_n load_plate_n cap_cmim w=5.11u l=5.11u
xload_sample_n4 load_bottom_n load_plate_n cap_cmim w=5.11u l=5.11u
xload_sample_n5 load_bottom_n load_plate_n cap_cmim w=5.11u l=5.11u
xload_sample_n6 load_bottom_n load_plate_n cap_cmim w=5.11u l=5.11u
xload_sample_n7 load_bottom_n load_plate_n cap_cmim w=5.11u l=5.11u
cload_plate_p load_plate_p 0 3f ; estimate, as in integrator2
cload_plate_n load_plate_n 0 3f ; estimate, as in integrator2
xload_dac_p outp dac_plate_p phi1d phi1db vdd 0 output_switch
xload_dac_n outn dac_plate_n phi1d phi1db vdd 0 output_switch
xload_vrefp_p dac_plate_p vrefp positive_vrefp_b vdd stage2_vrefp_switch
xload_vrefn_p dac_plate_p vrefn positive_vrefn 0 stage2_vrefn_switch
xload_vrefp_n dac_plate_n vrefp negative_vrefp_b vdd stage2_vrefp_switch
xload_vrefn_n dac_plate_n vrefn negative_vrefn 0 stage2_vrefn_switch
* Cd2, 3 units a side
xload_dac_p1 load_bottom_p dac_plate_p cap_cmim w=5.11u l=5.11u
xload_dac_p2 load_bottom_p dac_plate_p cap_cmim w=5.11u l=5.11u
xload_dac_p3 load_bottom_p dac_plate_p cap_cmim w=5.11u l=5.11u
xload_dac_n1 load_bottom_n dac_plate_n cap_cmim w=5.11u l=5.11u
xload_dac_n2 load_bottom_n dac_plate_n cap_cmim w=5.11u l=5.11u
xload_dac_n3 load_bottom_n dac_plate_n cap_cmim w=5.11u l=5.11u
cload_dac_plate_p dac_plate_p 0 1.2f ; estimate, as in integrator2
cload_dac_plate_n dac_plate_n 0 1.2f ; estimate, as in integrator2
xload_bottom_p load_bottom_p vrefn phi1 0 stage2_bottom_switch
xload_bottom_n load_bottom_n vrefn phi1 0 stage2_bottom_switch
xload_summing_p load_bottom_p vrefn phi2 0 stage2_summing_switch
xload_summing_n load_bottom_n vrefn phi2 0 stage2_summing_switch

* estimated wire loads as in the modulator
cphi1 phi1 0 50f ; estimate
cphi1b phi1b 0 50f ; estimate
cphi1d phi1d 0 50f ; estimate
cphi1db phi1db 0 50f ; estimate
cphi2 phi2 0 50f ; estimate
cphi2b phi2b 0 50f ; estimate
cphi2d phi2d 0 50f ; estimate
cphi2db phi2db 0 50f ; estimate
cpositive_vrefp_b positive_vrefp_b 0 20f ; estimate
cpositive_vrefn positive_vrefn 0 20f ; estimate
cnegative_vrefp_b negative_vrefp_b 0 20f ; estimate
cnegative_vrefn negative_vrefn 0 20f ; estimate
.ends settling_copy

xcopy outp outn phi2 settling_copy ratio={ratio} shift={shift} clocks={clocks}

* I1, the summing nodes, second-stage plates and common-mode control at their levels
* The bench gives the starting levels. Its first run starts the control net at a straight-line fit
* of its settled level against the supply at the three corners, the outputs at 0.5 V and the
* summing nodes at VREFN. A differential preset of 0.14 V here would stop the operating point from
* converging at slow_cold, while the millivolt or so that the warm-up leaves on I1 converges.
.ic v(outp)={common_start + difference_start / 2} v(outn)={common_start - difference_start / 2}
+ v(xcopy.cmfb)={cmfb_start}
+ v(xcopy.xintegrator.ota_inn)={summing_start} v(xcopy.xintegrator.ota_inp)={summing_start}
+ v(xcopy.xintegrator.bottom_plate_p)={summing_start} v(xcopy.xintegrator.bottom_plate_n)={summing_start}
+ v(xcopy.load_plate_p)=0.5 v(xcopy.load_plate_n)=0.5 v(xcopy.dac_plate_p)=0.5 v(xcopy.dac_plate_n)=0.5

* Every node gets 1 Tohm to ground, so that the floating summing and control nets have an
* operating point at the slow corner too. It leaks less than 1 fC over the run.
* The KLU solver is used because, at reltol 1e-5 and vntol 1e-7, the default solver finds no
* operating point at slow_cold and ngspice falls back to a transient start that drops the .ic.
.options rshunt=1e12 klu
.save v(outp) v(outn) v(phi2) v(xcopy.vdd) v(xcopy.cmfb) v(xcopy.xintegrator.ota_inn)
+ v(xcopy.xintegrator.ota_inp)

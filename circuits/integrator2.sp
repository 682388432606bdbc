* SWITCHES
* The d terminal of each multi-finger device is the inner diffusion and faces the capacitor.

.subckt output_switch a b on onb vdd vss
xn b on a vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; L of 0.5 um for the lower threshold near 0.6 V
xp b onb a vdd sg13_lv_pmos w=6u l=0.5u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; 5 kohm at 0.6 V with the nmos, 2 ns with Cs2
.ends output_switch

.subckt stage2_bottom_switch a b on vss
xn a on b vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 2 kohm at 0.2 V, 1 ns with Cs2 and Cd2
.ends stage2_bottom_switch

.subckt stage2_summing_switch a b on vss
xn a on b vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 1 kohm, well below the second ota's settling
.ends stage2_summing_switch

.subckt stage2_vrefp_switch a b onb vdd
xp a onb b vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 1.6 kohm at 0.8 V, 0.2 ns with Cd2
.ends stage2_vrefp_switch

.subckt stage2_vrefn_switch a b on vss
xn a on b vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 2 kohm at 0.2 V, 0.2 ns with Cd2
.ends stage2_vrefn_switch

* INTEGRATOR
* Capacitors are 40 fF cap_cmim units. The upper plate (PLUS) faces the summing node. Cs2 and Cd2
* of one side share their summing-side plate and its two switches.

* cmfb is the amplifier's common-mode control net, brought out so that benches can set it
.subckt integrator2 inp inn outp outn phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ positive_vrefp_b positive_vrefn negative_vrefp_b negative_vrefn vrefp vrefn bias cmfb vdd vss

* amplifier
xota ota_inp ota_inn outp outn phi1 phi1b phi2 phi2b vrefp vrefn bias cmfb vdd vss ota

* summing-side plates
xbottom_p bottom_plate_p vrefn phi1 vss stage2_bottom_switch
xsumming_p ota_inn bottom_plate_p phi2 vss stage2_summing_switch
xbottom_n bottom_plate_n vrefn phi1 vss stage2_bottom_switch
xsumming_n ota_inp bottom_plate_n phi2 vss stage2_summing_switch

* Cs2 samples the first integrator, then its input plates are shorted
xsampling_p inp sample_plate_p phi1d phi1db vdd vss output_switch
xsampling_n inn sample_plate_n phi1d phi1db vdd vss output_switch
xshort sample_plate_n sample_plate_p phi2d phi2db vdd vss output_switch

* Cd2 samples the first integrator too, then takes the references by the bit
* Its input plates are driven at a 0.5 V common mode in both phases. That is what holds the
* summing nodes at VREFN, since the shorted Cs2 plates float in phase 2. Cd2 therefore counts
* towards c2, and Cs2 is 7 units where the coefficient alone would need 10.
xdac_sampling_p inp dac_plate_p phi1d phi1db vdd vss output_switch
xdac_sampling_n inn dac_plate_n phi1d phi1db vdd vss output_switch
xvrefp_p dac_plate_p vrefp positive_vrefp_b vdd stage2_vrefp_switch
xvrefn_p dac_plate_p vrefn positive_vrefn vss stage2_vrefn_switch
xvrefp_n dac_plate_n vrefp negative_vrefp_b vdd stage2_vrefp_switch
xvrefn_n dac_plate_n vrefn negative_vrefn vss stage2_vrefn_switch

* Cs2 positive, 7 units
xsample_p1 bottom_plate_p sample_plate_p cap_cmim w=5.11u l=5.11u
xsample_p2 bottom_plate_p sample_plate_p cap_cmim w=5.11u l=5.11u
xsample_p3 bottom_plate_p sample_plate_p cap_cmim w=5.11u l=5.11u
xsample_p4 bottom_plate_p sample_plate_p cap_cmim w=5.11u l=5.11u
xsample_p5 bottom_plate_p sample_plate_p cap_cmim w=5.11u l=5.11u
xsample_p6 bottom_plate_p sample_plate_p cap_cmim w=5.11u l=5.11u
xsample_p7 bottom_plate_p sample_plate_p cap_cmim w=5.11u l=5.11u

* Cd2 positive, 3 units
xdac_p1 bottom_plate_p dac_plate_p cap_cmim w=5.11u l=5.11u
xdac_p2 bottom_plate_p dac_plate_p cap_cmim w=5.11u l=5.11u
xdac_p3 bottom_plate_p dac_plate_p cap_cmim w=5.11u l=5.11u

* Cs2 negative, 7 units
xsample_n1 bottom_plate_n sample_plate_n cap_cmim w=5.11u l=5.11u
xsample_n2 bottom_plate_n sample_plate_n cap_cmim w=5.11u l=5.11u
xsample_n3 bottom_plate_n sample_plate_n cap_cmim w=5.11u l=5.11u
xsample_n4 bottom_plate_n sample_plate_n cap_cmim w=5.11u l=5.11u
xsample_n5 bottom_plate_n sample_plate_n cap_cmim w=5.11u l=5.11u
xsample_n6 bottom_plate_n sample_plate_n cap_cmim w=5.11u l=5.11u
xsample_n7 bottom_plate_n sample_plate_n cap_cmim w=5.11u l=5.11u

* Cd2 negative, 3 units
xdac_n1 bottom_plate_n dac_plate_n cap_cmim w=5.11u l=5.11u
xdac_n2 bottom_plate_n dac_plate_n cap_cmim w=5.11u l=5.11u
xdac_n3 bottom_plate_n dac_plate_n cap_cmim w=5.11u l=5.11u

* Ci2 positive, 20 units from outp
xintegrate_p1 ota_inn outp cap_cmim w=5.11u l=5.11u
xintegrate_p2 ota_inn outp cap_cmim w=5.11u l=5.11u
xintegrate_p3 ota_inn outp cap_cmim w=5.11u l=5.11u
xintegrate_p4 ota_inn outp cap_cmim w=5.11u l=5.11u
xintegrate_p5 ota_inn outp cap_cmim w=5.11u l=5.11u
xintegrate_p6 ota_inn outp cap_cmim w=5.11u l=5.11u
xintegrate_p7 ota_inn outp cap_cmim w=5.11u l=5.11u
xintegrate_p8 ota_inn outp cap_cmim w=5.11u l=5.11u
xintegrate_p9 ota_inn outp cap_cmim w=5.11u l=5.11u
xintegrate_p10 ota_inn outp cap_cmim w=5.11u l=5.11u
xintegrate_p11 ota_inn outp cap_cmim w=5.11u l=5.11u
xintegrate_p12 ota_inn outp cap_cmim w=5.11u l=5.11u
xintegrate_p13 ota_inn outp cap_cmim w=5.11u l=5.11u
xintegrate_p14 ota_inn outp cap_cmim w=5.11u l=5.11u
xintegrate_p15 ota_inn outp cap_cmim w=5.11u l=5.11u
xintegrate_p16 ota_inn outp cap_cmim w=5.11u l=5.11u
xintegrate_p17 ota_inn outp cap_cmim w=5.11u l=5.11u
xintegrate_p18 ota_inn outp cap_cmim w=5.11u l=5.11u
xintegrate_p19 ota_inn outp cap_cmim w=5.11u l=5.11u
xintegrate_p20 ota_inn outp cap_cmim w=5.11u l=5.11u

* Ci2 negative, 20 units from outn
xintegrate_n1 ota_inp outn cap_cmim w=5.11u l=5.11u
xintegrate_n2 ota_inp outn cap_cmim w=5.11u l=5.11u
xintegrate_n3 ota_inp outn cap_cmim w=5.11u l=5.11u
xintegrate_n4 ota_inp outn cap_cmim w=5.11u l=5.11u
xintegrate_n5 ota_inp outn cap_cmim w=5.11u l=5.11u
xintegrate_n6 ota_inp outn cap_cmim w=5.11u l=5.11u
xintegrate_n7 ota_inp outn cap_cmim w=5.11u l=5.11u
xintegrate_n8 ota_inp outn cap_cmim w=5.11u l=5.11u
xintegrate_n9 ota_inp outn cap_cmim w=5.11u l=5.11u
xintegrate_n10 ota_inp outn cap_cmim w=5.11u l=5.11u
xintegrate_n11 ota_inp outn cap_cmim w=5.11u l=5.11u
xintegrate_n12 ota_inp outn cap_cmim w=5.11u l=5.11u
xintegrate_n13 ota_inp outn cap_cmim w=5.11u l=5.11u
xintegrate_n14 ota_inp outn cap_cmim w=5.11u l=5.11u
xintegrate_n15 ota_inp outn cap_cmim w=5.11u l=5.11u
xintegrate_n16 ota_inp outn cap_cmim w=5.11u l=5.11u
xintegrate_n17 ota_inp outn cap_cmim w=5.11u l=5.11u
xintegrate_n18 ota_inp outn cap_cmim w=5.11u l=5.11u
xintegrate_n19 ota_inp outn cap_cmim w=5.11u l=5.11u
xintegrate_n20 ota_inp outn cap_cmim w=5.11u l=5.11u

* estimated lower-plate and wiring loads, 1% of the capacitor on its driven side
csample_p sample_plate_p vss 3f ; estimate
csample_n sample_plate_n vss 3f ; estimate
cdac_p dac_plate_p vss 1.2f ; estimate
cdac_n dac_plate_n vss 1.2f ; estimate
coutput_p outp vss 8f ; estimate
coutput_n outn vss 8f ; estimate
csumming_p ota_inn vss 5f ; estimate, wiring of the summing node
csumming_n ota_inp vss 5f ; estimate, wiring of the summing node
.ends integrator2

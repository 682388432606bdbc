* SWITCHES
* Every switch conducts at ss, 1.08 V and -40 C without a boosted clock. The d terminal of each
* multi-finger device is the inner diffusion and faces the capacitor, where leakage matters.

.subckt input_switch a b on onb vdd vss
xn b on a vss sg13_lv_nmos w=12u l=0.5u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u ; L of 0.5 um for the lower threshold near 0.6 V
xp b onb a vdd sg13_lv_pmos w=16u l=0.5u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u ; 2 kohm at 0.6 V with the nmos
.ends input_switch

.subckt bottom_switch a b on vss
xn a on b vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 1 kohm, narrow to leak little when the summing node dips below vss
.ends bottom_switch

.subckt summing_switch a b on vss
xn a on b vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; 500 ohm budget of the integrating path
.ends summing_switch

.subckt vrefp_switch a b onb vdd
xp a onb b vdd sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u ; 500 ohm at 0.8 V
.ends vrefp_switch

.subckt vrefn_switch a b on vss
xn a on b vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; 500 ohm at 0.2 V
.ends vrefn_switch

* INTEGRATOR
* Capacitors are 250 fF cap_cmim units. The upper plate (PLUS) faces the summing node and the lower
* plate, with its larger substrate parasitic, faces the driven side.

* cmfb is the amplifier's common-mode control net, brought out so that benches can set it
.subckt integrator1 inp inn outp outn phi1 phi1b phi1d phi1db phi2 phi2b
+ positive_vrefp_b positive_vrefn negative_vrefp_b negative_vrefn vrefp vrefn bias cmfb vdd vss

* amplifier
xota ota_inp ota_inn outp outn phi1 phi1b phi2 phi2b vrefp vrefn bias cmfb vdd vss ota

* positive side sampling, Cs1 from inp into the inverting input
xinput_p inp input_plate_p phi1d phi1db vdd vss input_switch
xbottom_p bottom_plate_p vrefn phi1 vss bottom_switch
xsumming_p ota_inn bottom_plate_p phi2 vss summing_switch
xvrefp_p input_plate_p vrefp positive_vrefp_b vdd vrefp_switch
xvrefn_p input_plate_p vrefn positive_vrefn vss vrefn_switch

* negative side sampling, Cs1 from inn into the non-inverting input
xinput_n inn input_plate_n phi1d phi1db vdd vss input_switch
xbottom_n bottom_plate_n vrefn phi1 vss bottom_switch
xsumming_n ota_inp bottom_plate_n phi2 vss summing_switch
xvrefp_n input_plate_n vrefp negative_vrefp_b vdd vrefp_switch
xvrefn_n input_plate_n vrefn negative_vrefn vss vrefn_switch

* Cs1 positive, 6 units
xsample_p1 bottom_plate_p input_plate_p cap_cmim w=12.86u l=12.86u
xsample_p2 bottom_plate_p input_plate_p cap_cmim w=12.86u l=12.86u
xsample_p3 bottom_plate_p input_plate_p cap_cmim w=12.86u l=12.86u
xsample_p4 bottom_plate_p input_plate_p cap_cmim w=12.86u l=12.86u
xsample_p5 bottom_plate_p input_plate_p cap_cmim w=12.86u l=12.86u
xsample_p6 bottom_plate_p input_plate_p cap_cmim w=12.86u l=12.86u

* Cs1 negative, 6 units
xsample_n1 bottom_plate_n input_plate_n cap_cmim w=12.86u l=12.86u
xsample_n2 bottom_plate_n input_plate_n cap_cmim w=12.86u l=12.86u
xsample_n3 bottom_plate_n input_plate_n cap_cmim w=12.86u l=12.86u
xsample_n4 bottom_plate_n input_plate_n cap_cmim w=12.86u l=12.86u
xsample_n5 bottom_plate_n input_plate_n cap_cmim w=12.86u l=12.86u
xsample_n6 bottom_plate_n input_plate_n cap_cmim w=12.86u l=12.86u

* Ci1 positive, 40 units from outp to the inverting input
xintegrate_p1 ota_inn outp cap_cmim w=12.86u l=12.86u
xintegrate_p2 ota_inn outp cap_cmim w=12.86u l=12.86u
xintegrate_p3 ota_inn outp cap_cmim w=12.86u l=12.86u
xintegrate_p4 ota_inn outp cap_cmim w=12.86u l=12.86u
xintegrate_p5 ota_inn outp cap_cmim w=12.86u l=12.86u
xintegrate_p6 ota_inn outp cap_cmim w=12.86u l=12.86u
xintegrate_p7 ota_inn outp cap_cmim w=12.86u l=12.86u
xintegrate_p8 ota_inn outp cap_cmim w=12.86u l=12.86u
xintegrate_p9 ota_inn outp cap_cmim w=12.86u l=12.86u
xintegrate_p10 ota_inn outp cap_cmim w=12.86u l=12.86u
xintegrate_p11 ota_inn outp cap_cmim w=12.86u l=12.86u
xintegrate_p12 ota_inn outp cap_cmim w=12.86u l=12.86u
xintegrate_p13 ota_inn outp cap_cmim w=12.86u l=12.86u
xintegrate_p14 ota_inn outp cap_cmim w=12.86u l=12.86u
xintegrate_p15 ota_inn outp cap_cmim w=12.86u l=12.86u
xintegrate_p16 ota_inn outp cap_cmim w=12.86u l=12.86u
xintegrate_p17 ota_inn outp cap_cmim w=12.86u l=12.86u
xintegrate_p18 ota_inn outp cap_cmim w=12.86u l=12.86u
xintegrate_p19 ota_inn outp cap_cmim w=12.86u l=12.86u
xintegrate_p20 ota_inn outp cap_cmim w=12.86u l=12.86u
xintegrate_p21 ota_inn outp cap_cmim w=12.86u l=12.86u
xintegrate_p22 ota_inn outp cap_cmim w=12.86u l=12.86u
xintegrate_p23 ota_inn outp cap_cmim w=12.86u l=12.86u
xintegrate_p24 ota_inn outp cap_cmim w=12.86u l=12.86u
xintegrate_p25 ota_inn outp cap_cmim w=12.86u l=12.86u
xintegrate_p26 ota_inn outp cap_cmim w=12.86u l=12.86u
xintegrate_p27 ota_inn outp cap_cmim w=12.86u l=12.86u
xintegrate_p28 ota_inn outp cap_cmim w=12.86u l=12.86u
xintegrate_p29 ota_inn outp cap_cmim w=12.86u l=12.86u
xintegrate_p30 ota_inn outp cap_cmim w=12.86u l=12.86u
xintegrate_p31 ota_inn outp cap_cmim w=12.86u l=12.86u
xintegrate_p32 ota_inn outp cap_cmim w=12.86u l=12.86u
xintegrate_p33 ota_inn outp cap_cmim w=12.86u l=12.86u
xintegrate_p34 ota_inn outp cap_cmim w=12.86u l=12.86u
xintegrate_p35 ota_inn outp cap_cmim w=12.86u l=12.86u
xintegrate_p36 ota_inn outp cap_cmim w=12.86u l=12.86u
xintegrate_p37 ota_inn outp cap_cmim w=12.86u l=12.86u
xintegrate_p38 ota_inn outp cap_cmim w=12.86u l=12.86u
xintegrate_p39 ota_inn outp cap_cmim w=12.86u l=12.86u
xintegrate_p40 ota_inn outp cap_cmim w=12.86u l=12.86u

* Ci1 negative, 40 units from outn to the non-inverting input
xintegrate_n1 ota_inp outn cap_cmim w=12.86u l=12.86u
xintegrate_n2 ota_inp outn cap_cmim w=12.86u l=12.86u
xintegrate_n3 ota_inp outn cap_cmim w=12.86u l=12.86u
xintegrate_n4 ota_inp outn cap_cmim w=12.86u l=12.86u
xintegrate_n5 ota_inp outn cap_cmim w=12.86u l=12.86u
xintegrate_n6 ota_inp outn cap_cmim w=12.86u l=12.86u
xintegrate_n7 ota_inp outn cap_cmim w=12.86u l=12.86u
xintegrate_n8 ota_inp outn cap_cmim w=12.86u l=12.86u
xintegrate_n9 ota_inp outn cap_cmim w=12.86u l=12.86u
xintegrate_n10 ota_inp outn cap_cmim w=12.86u l=12.86u
xintegrate_n11 ota_inp outn cap_cmim w=12.86u l=12.86u
xintegrate_n12 ota_inp outn cap_cmim w=12.86u l=12.86u
xintegrate_n13 ota_inp outn cap_cmim w=12.86u l=12.86u
xintegrate_n14 ota_inp outn cap_cmim w=12.86u l=12.86u
xintegrate_n15 ota_inp outn cap_cmim w=12.86u l=12.86u
xintegrate_n16 ota_inp outn cap_cmim w=12.86u l=12.86u
xintegrate_n17 ota_inp outn cap_cmim w=12.86u l=12.86u
xintegrate_n18 ota_inp outn cap_cmim w=12.86u l=12.86u
xintegrate_n19 ota_inp outn cap_cmim w=12.86u l=12.86u
xintegrate_n20 ota_inp outn cap_cmim w=12.86u l=12.86u
xintegrate_n21 ota_inp outn cap_cmim w=12.86u l=12.86u
xintegrate_n22 ota_inp outn cap_cmim w=12.86u l=12.86u
xintegrate_n23 ota_inp outn cap_cmim w=12.86u l=12.86u
xintegrate_n24 ota_inp outn cap_cmim w=12.86u l=12.86u
xintegrate_n25 ota_inp outn cap_cmim w=12.86u l=12.86u
xintegrate_n26 ota_inp outn cap_cmim w=12.86u l=12.86u
xintegrate_n27 ota_inp outn cap_cmim w=12.86u l=12.86u
xintegrate_n28 ota_inp outn cap_cmim w=12.86u l=12.86u
xintegrate_n29 ota_inp outn cap_cmim w=12.86u l=12.86u
xintegrate_n30 ota_inp outn cap_cmim w=12.86u l=12.86u
xintegrate_n31 ota_inp outn cap_cmim w=12.86u l=12.86u
xintegrate_n32 ota_inp outn cap_cmim w=12.86u l=12.86u
xintegrate_n33 ota_inp outn cap_cmim w=12.86u l=12.86u
xintegrate_n34 ota_inp outn cap_cmim w=12.86u l=12.86u
xintegrate_n35 ota_inp outn cap_cmim w=12.86u l=12.86u
xintegrate_n36 ota_inp outn cap_cmim w=12.86u l=12.86u
xintegrate_n37 ota_inp outn cap_cmim w=12.86u l=12.86u
xintegrate_n38 ota_inp outn cap_cmim w=12.86u l=12.86u
xintegrate_n39 ota_inp outn cap_cmim w=12.86u l=12.86u
xintegrate_n40 ota_inp outn cap_cmim w=12.86u l=12.86u

* estimated lower-plate and wiring loads, 1% of the capacitor on its driven side
cplate_p input_plate_p vss 15f ; estimate
cplate_n input_plate_n vss 15f ; estimate
coutput_p outp vss 100f ; estimate
coutput_n outn vss 100f ; estimate
csumming_p ota_inn vss 10f ; estimate, wiring of the summing node
csumming_n ota_inp vss 10f ; estimate, wiring of the summing node
.ends integrator1

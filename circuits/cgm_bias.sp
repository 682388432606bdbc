.subckt cgm_bias vdd vss ota1_bias ota2_bias

* CONSTANT-GM CORE
xmp1 pleft pgate vdd vdd sg13_lv_pmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u ; reference pMOS at the current density of the OTA input pair
xmp1c pgate pcascode pleft vdd sg13_lv_pmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmn1c pgate ncascode nleft vss sg13_lv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmn1 nleft ngate vss vss sg13_lv_nmos w=6u l=2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; two mirror units of 2.5 uA
xr1 vdd psource vss rppd w=1u l=48u ; sets gm of xmp1 near 1.2/R
xmp2 pright pgate psource psource sg13_lv_pmos w=48u l=0.5u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u ; four times xmp1, bulk on its source
xmp2c ngate pcascode pright vdd sg13_lv_pmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmn2c ngate ncascode nright vss sg13_lv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmn2 nright ngate vss vss sg13_lv_nmos w=6u l=2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* CASCODE BIAS
xmp3 ncascode pgate vdd vdd sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmn3 ncascode ncascode vss vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; narrow diode leaves about 0.2 V across the mirror
xmn4 pcascode ngate vss vss sg13_lv_nmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmp4 pcascode pcascode vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; narrow diode leaves about 0.2 V across the mirror

* OUTPUT SINKS
xmn5 ota1_low ngate vss vss sg13_lv_nmos w=9u l=2u ng=3 as=2.16p ad=2.16p ps=13.44u pd=13.44u ; 7.5 uA for OTA1
xmn5c ota1_bias ncascode ota1_low vss sg13_lv_nmos w=7.5u l=0.5u as=2.55p ad=2.55p ps=15.68u pd=15.68u
xmn6 ota2_low ngate vss vss sg13_lv_nmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 2.5 uA for OTA2
xmn6c ota2_bias ncascode ota2_low vss sg13_lv_nmos w=2.5u l=0.5u as=0.85p ad=0.85p ps=5.68u pd=5.68u

* START-UP
xmsu sense vss vdd vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak pull-up, on only while the core is off
xmsd sense ngate vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xms pgate sense ngate vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; start-up device, off once ngate is up

.ends cgm_bias

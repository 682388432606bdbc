.subckt dac_drive q qb phi2d vdd vss positive_vrefp_b positive_vrefn negative_vrefp_b negative_vrefn

* Each VREFN gate is the inverse of the other side's VREFP gate, so one
* NAND on q or qb sets both switches of a bit, and phi2d low opens all four.

* POSITIVE PLATES TO VREFP, NEGATIVE TO VREFN
xm_positive_vrefp_b_na positive_vrefp_b q positive_stack vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; stacked, under 1 ns fall into 0.2 pF at slow_cold
xm_positive_vrefp_b_nb positive_stack phi2d vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm_positive_vrefp_b_pa positive_vrefp_b q vdd vdd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; switch-off edge, 0.9 ns at slow_cold
xm_positive_vrefp_b_pb positive_vrefp_b phi2d vdd vdd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xm_negative_vrefn_n negative_vrefn positive_vrefp_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.1 pF load, VREFN switch gates
xm_negative_vrefn_p negative_vrefn positive_vrefp_b vdd vdd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u

* NEGATIVE PLATES TO VREFP, POSITIVE TO VREFN
xm_negative_vrefp_b_na negative_vrefp_b qb negative_stack vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm_negative_vrefp_b_nb negative_stack phi2d vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm_negative_vrefp_b_pa negative_vrefp_b qb vdd vdd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xm_negative_vrefp_b_pb negative_vrefp_b phi2d vdd vdd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xm_positive_vrefn_n positive_vrefn negative_vrefp_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_positive_vrefn_p positive_vrefn negative_vrefp_b vdd vdd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u

.ends dac_drive

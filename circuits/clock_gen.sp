.subckt clock_gen clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd vss

* CLOCK INVERTER
xm_clk_b_n clk_b clk vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_clk_b_p clk_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* RELEASE SENSES
* A phase starts only after the other phase's delayed output has fallen
* below mid-supply at its own pin. The weak long pMOS puts the trip point
* at 0.3 to 0.5 of the supply, so heavy loads on phi1d and phi2d widen
* the gap instead of closing it.
xm_sense1_n phi1_off phi1d vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_sense1_p phi1_off phi1d vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, low trip point
xm_sense2_n phi2_off phi2d vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_sense2_p phi2_off phi2d vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* CROSS-COUPLED NAND PAIR
xm_nand1_na nand1 clk nand1_stack vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; slow pull-down widens the gap
xm_nand1_nb nand1_stack phi2_off vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_nand1_pa nand1 clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; fast pull-up ends a phase promptly
xm_nand1_pb nand1 phi2_off vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

xm_nand2_na nand2 clk_b nand2_stack vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_nand2_nb nand2_stack phi1_off vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_nand2_pa nand2 clk_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_nand2_pb nand2 phi1_off vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PHASE 1
xm_phase1_on_n phase1_on nand1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_phase1_on_p phase1_on nand1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_phase1_on_b_n phase1_on_b phase1_on vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; fast, keeps phi1 close to phi1b
xm_phase1_on_b_p phase1_on_b phase1_on vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* phase 1 delay
* The delay is a poly RC, because an inverter chain of the same delay
* spreads far more over the corners. The receiver has L = 0.5 um, whose
* lower threshold lets it switch cleanly on the slow RC edge at slow_cold.
xr_phase1_delay phase1_on_b phase1_rc_b vss rppd w=0.5u l=29u ; 15 kohm
xc_phase1_delay phase1_rc_b vss cap_cmim w=7.5u l=7.5u ; 84 fF, 1.3 ns RC
xm_phase1_late_n phase1_late phase1_rc_b vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; RC receiver
xm_phase1_late_p phase1_late phase1_rc_b vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_phase1_late_b_n phase1_late_b phase1_late vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_phase1_late_b_p phase1_late_b phase1_late vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* phase 1 drivers
xm_phi1b_n phi1b phase1_on vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1.2 ns edges into 0.5 pF at slow_cold
xm_phi1b_p phi1b phase1_on vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 2.5 times the nMOS for equal edges
xm_phi1_n phi1 phase1_on_b vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_phi1_p phi1 phase1_on_b vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm_phi1db_n phi1db phase1_late vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_phi1db_p phi1db phase1_late vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm_phi1d_n phi1d phase1_late_b vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_phi1d_p phi1d phase1_late_b vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* PHASE 2
xm_phase2_on_n phase2_on nand2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_phase2_on_p phase2_on nand2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_phase2_on_b_n phase2_on_b phase2_on vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; fast, keeps phi2 close to phi2b
xm_phase2_on_b_p phase2_on_b phase2_on vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* phase 2 delay
xr_phase2_delay phase2_on_b phase2_rc_b vss rppd w=0.5u l=29u ; 15 kohm
xc_phase2_delay phase2_rc_b vss cap_cmim w=7.5u l=7.5u ; 84 fF, 1.3 ns RC
xm_phase2_late_n phase2_late phase2_rc_b vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; RC receiver
xm_phase2_late_p phase2_late phase2_rc_b vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_phase2_late_b_n phase2_late_b phase2_late vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_phase2_late_b_p phase2_late_b phase2_late vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* phase 2 drivers
xm_phi2b_n phi2b phase2_on vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1.2 ns edges into 0.5 pF at slow_cold
xm_phi2b_p phi2b phase2_on vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 2.5 times the nMOS for equal edges
xm_phi2_n phi2 phase2_on_b vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_phi2_p phi2 phase2_on_b vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm_phi2db_n phi2db phase2_late vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_phi2db_p phi2db phase2_late vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm_phi2d_n phi2d phase2_late_b vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_phi2d_p phi2d phase2_late_b vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u

.ends clock_gen

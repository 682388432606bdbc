* ota, extracted by Magic
.subckt pair inp out tail vdd vss
X0 out inp tail vdd sg13_lv_pmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X1 tail inp out vdd sg13_lv_pmos ad=3p pd=8u as=1p ps=4u w=2u l=0.5u pre_layout=0
X2 out inp tail vdd sg13_lv_pmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X3 vdd vdd vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X4 vss inp vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u pre_layout=0
X5 out vss cap_cmim l=5u w=5u
Cw0 out inp 1e-15
.ends pair

switch on-resistance over the signal level
.include circuits/integrator1.sp
.include circuits/integrator2.sp

* SUPPLY AND GATES
vsupply vdd 0 {vdd}
von on 0 {vdd}
voff off 0 0

* Each switch carries 1 mV between its terminals while both sit at the swept level.
vsignal signal 0 0

* FIRST INTEGRATOR
vinput signal input_far 1m
xinput signal input_far on off vdd 0 input_switch
vbottom signal bottom_far 1m
xbottom bottom_far signal on 0 bottom_switch
vsumming signal summing_far 1m
xsumming summing_far signal on 0 summing_switch
vvrefp signal vrefp_far 1m
xvrefp vrefp_far signal off vdd vrefp_switch
vvrefn signal vrefn_far 1m
xvrefn vrefn_far signal on 0 vrefn_switch

* SECOND INTEGRATOR
voutput signal output_far 1m
xoutput signal output_far on off vdd 0 output_switch
vstage2_bottom signal stage2_bottom_far 1m
xstage2_bottom stage2_bottom_far signal on 0 stage2_bottom_switch
vstage2_summing signal stage2_summing_far 1m
xstage2_summing stage2_summing_far signal on 0 stage2_summing_switch
vstage2_vrefp signal stage2_vrefp_far 1m
xstage2_vrefp stage2_vrefp_far signal off vdd stage2_vrefp_switch
vstage2_vrefn signal stage2_vrefn_far 1m
xstage2_vrefn stage2_vrefn_far signal on 0 stage2_vrefn_switch

.dc vsignal 0 {vdd} 2m

.control
run

* on-resistance of each switch
let input = 1m / abs(vinput#branch)
let bottom = 1m / abs(vbottom#branch)
let summing = 1m / abs(vsumming#branch)
let vrefp = 1m / abs(vvrefp#branch)
let vrefn = 1m / abs(vvrefn#branch)
let output = 1m / abs(voutput#branch)
let stage2_bottom = 1m / abs(vstage2_bottom#branch)
let stage2_summing = 1m / abs(vstage2_summing#branch)
let stage2_vrefp = 1m / abs(vstage2_vrefp#branch)
let stage2_vrefn = 1m / abs(vstage2_vrefn#branch)

* worst over each range of use, by sweep index (2 mV a point from 0 V)
* Input plates swing 0.2 to 0.8 V, the first integrator's outputs 0.3 to 0.7 V and the
* reference and summing nodes stay within 50 mV of their level once settled.
let worst_input = vecmax(input[100,400])
let worst_output = vecmax(output[150,350])
let worst_bottom = vecmax(bottom[75,125])
let worst_summing = vecmax(summing[75,125])
let worst_vrefn = vecmax(vrefn[75,125])
let worst_vrefp = vecmax(vrefp[375,425])
let worst_stage2_bottom = vecmax(stage2_bottom[75,125])
let worst_stage2_summing = vecmax(stage2_summing[75,125])
let worst_stage2_vrefn = vecmax(stage2_vrefn[75,125])
let worst_stage2_vrefp = vecmax(stage2_vrefp[375,425])

echo "ron_input_tg_ohm = $&worst_input"
echo "ron_bottom_plate_ohm = $&worst_bottom"
echo "ron_virtual_ground_ohm = $&worst_summing"
echo "ron_vrefp_ohm = $&worst_vrefp"
echo "ron_vrefn_ohm = $&worst_vrefn"
echo "ron_output_tg_ohm = $&worst_output"
echo "ron_stage2_bottom_plate_ohm = $&worst_stage2_bottom"
echo "ron_stage2_virtual_ground_ohm = $&worst_stage2_summing"
echo "ron_stage2_vrefp_ohm = $&worst_stage2_vrefp"
echo "ron_stage2_vrefn_ohm = $&worst_stage2_vrefn"
.endc
.end

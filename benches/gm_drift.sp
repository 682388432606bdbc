input-pair transconductance against temperature and supply
* The outputs are held at 0.5 V by the bench, so the switched-capacitor CMFB has nothing to do here:
* cmfb is held through 100 Mohm by a servo that nulls the common-mode output current instead.

* SUPPLY, CLOCKS AND REFERENCES
vsupply vdd 0 {vdd}
vphi1 phi1 0 {vdd}
vphi1b phi1b 0 0
vphi2 phi2 0 0
vphi2b phi2b 0 {vdd}
vrefp_source vrefp_supply 0 {vrefp}
rrefp vrefp_supply vrefp 10
vrefn_source vrefn_supply 0 {vrefn}
rrefn vrefn_supply vrefn 10

* DEVICE UNDER TEST
xbias vdd 0 ota1_bias ota2_bias cgm_bias
xota inp inn outp outn phi1 phi1b phi2 phi2b vrefp vrefn ota1_bias cmfb vdd 0 ota
rota2_load vdd ota2_bias 100k

* INPUTS AND OUTPUTS
vinp_source inp_drive 0 dc {vrefn} ac 0.5
vinn_source inn_drive 0 dc {vrefn} ac -0.5
rinp inp_drive inp 1k
rinn inn_drive inn 1k
voutp outp 0 0.5
voutn outn 0 0.5

* CMFB HOLD
bcmfb_servo cmfb_servo 0 v={v(ota1_bias) + 1e6*(i(voutp) + i(voutn))}
rcmfb_hold cmfb_servo cmfb 1e8

.control
save voutp#branch voutn#branch
option temp = -40
alter vsupply dc = 1.08
alter vphi1 dc = 1.08
alter vphi2b dc = 1.08
ac lin 1 10 10
let gm = mag(voutp#branch - voutn#branch)*1e6
echo "gm_cold_1v08_us = $&gm"
set gm_cold_1v08 = "$&gm"

alter vsupply dc = 1.2
alter vphi1 dc = 1.2
alter vphi2b dc = 1.2
ac lin 1 10 10
let gm = mag(voutp#branch - voutn#branch)*1e6
echo "gm_cold_1v2_us = $&gm"
set gm_cold_1v2 = "$&gm"

alter vsupply dc = 1.32
alter vphi1 dc = 1.32
alter vphi2b dc = 1.32
ac lin 1 10 10
let gm = mag(voutp#branch - voutn#branch)*1e6
echo "gm_cold_1v32_us = $&gm"
set gm_cold_1v32 = "$&gm"

option temp = 27
alter vsupply dc = 1.08
alter vphi1 dc = 1.08
alter vphi2b dc = 1.08
ac lin 1 10 10
let gm = mag(voutp#branch - voutn#branch)*1e6
echo "gm_room_1v08_us = $&gm"
set gm_room_1v08 = "$&gm"

alter vsupply dc = 1.2
alter vphi1 dc = 1.2
alter vphi2b dc = 1.2
ac lin 1 10 10
let gm = mag(voutp#branch - voutn#branch)*1e6
echo "gm_room_1v2_us = $&gm"
set gm_room_1v2 = "$&gm"

alter vsupply dc = 1.32
alter vphi1 dc = 1.32
alter vphi2b dc = 1.32
ac lin 1 10 10
let gm = mag(voutp#branch - voutn#branch)*1e6
echo "gm_room_1v32_us = $&gm"
set gm_room_1v32 = "$&gm"

option temp = 125
alter vsupply dc = 1.08
alter vphi1 dc = 1.08
alter vphi2b dc = 1.08
ac lin 1 10 10
let gm = mag(voutp#branch - voutn#branch)*1e6
echo "gm_hot_1v08_us = $&gm"
set gm_hot_1v08 = "$&gm"

alter vsupply dc = 1.2
alter vphi1 dc = 1.2
alter vphi2b dc = 1.2
ac lin 1 10 10
let gm = mag(voutp#branch - voutn#branch)*1e6
echo "gm_hot_1v2_us = $&gm"
set gm_hot_1v2 = "$&gm"

alter vsupply dc = 1.32
alter vphi1 dc = 1.32
alter vphi2b dc = 1.32
ac lin 1 10 10
let gm = mag(voutp#branch - voutn#branch)*1e6
echo "gm_hot_1v32_us = $&gm"
set gm_hot_1v32 = "$&gm"

* WORST DEVIATION
let reference = $gm_room_1v2
let worst = 0
foreach value $gm_cold_1v08 $gm_cold_1v2 $gm_cold_1v32 $gm_room_1v08 $gm_room_1v2 $gm_room_1v32 $gm_hot_1v08 $gm_hot_1v2 $gm_hot_1v32
  let deviation = abs($value/reference - 1)*100
  if deviation > worst
    let worst = deviation
  end
end
echo "deviation_pct = $&worst"
.endc
.end

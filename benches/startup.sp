constant-gm bias start-up on a 10 us supply ramp
.param ramp=10u

* SUPPLY
* The supply follows the ramp in the first run and starts at vdd in the second, which gives the
* final value from the conducting state.
vramp ramp 0 pwl(0 0 {ramp} {vdd})
vlevel level 0 0
vsetting setting 0 {vdd}
esupply vdd 0 value={max(v(ramp), v(level))}

* The first guess of the conducting run puts the core gates near their running levels, so its
* operating point cannot settle in the zero-current state.
.nodeset v(xbias.ngate)=0.45 v(xbias.pgate)={vdd-0.55}

* BIAS AND LOADS
* Each output feeds a pMOS diode like the bias diode of the OTA, through a bench ammeter.
xbias vdd 0 ota1_bias ota2_bias cgm_bias
vmeter1 ota1_load ota1_bias 0
xload1 ota1_load ota1_load vdd vdd sg13_lv_pmos w=7.5u l=0.5u ng=3 as=1.8p ad=1.8p ps=11.44u pd=11.44u
vmeter2 ota2_load ota2_bias 0
xload2 ota2_load ota2_load vdd vdd sg13_lv_pmos w=2.5u l=0.5u as=0.85p ad=0.85p ps=5.68u pd=5.68u

.control
save vdd setting vmeter1#branch @n.xbias.xms.nsg13_lv_nmos[ids] @n.xbias.xmp2.nsg13_lv_pmos[ids]

* conducting state
op
let supply = v(setting)
set supply = "$&supply"
alter vlevel dc = $supply
tran 10n 5u
meas tran final find vmeter1#branch at=5u
set final = "$&final"

* ramp from zero
alter vlevel dc = 0
let stop = 10u*1.08/$supply + 5u + 0.5u
set stop = "$&stop"
tran 10n $stop uic
let check = 10u*1.08/$supply + 5u
set check = "$&check"
meas tran bias find vmeter1#branch at=$check
let error_pct = abs(bias/$final - 1)*100
meas tran startup_current find @n.xbias.xms.nsg13_lv_nmos[ids] at=$check
meas tran core_current find @n.xbias.xmp2.nsg13_lv_pmos[ids] at=$check
let injection_pct = abs(startup_current/core_current)*100
let final_ua = $final*1e6
echo "bias_final_ua = $&final_ua"
echo "error_pct = $&error_pct"
echo "injection_pct = $&injection_pct"
.endc
.end

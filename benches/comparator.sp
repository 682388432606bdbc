comparator resolve time at 1 mV

* SUPPLIES
.param period={1/fclk}
vdd_comparator vdd_comparator 0 {vdd}
vdd_dac vdd_dac 0 {vdd}

* STROBE AND PHASE 2
* The strobe has phi1 timing, 1 ns edges through 50 ohm.
vstrobe strobe_source 0 pulse(0 {vdd} 10n 1n 1n {period/2-4n} {period})
rstrobe strobe_source strobe 50
vphi2d phi2d_source 0 pulse(0 {vdd} {10n+period/2} 1n 1n {period/2-6n} {period})
rphi2d phi2d_source phi2d 50

* INPUTS
* Differential steps of +50, -1, -50 and +1 mV, each set in the middle of a
* reset phase, so every measured 1 mV strobe starts from the opposite rail.
.param t1={10n+0.75*period}
.param t2={10n+1.75*period}
.param t3={10n+2.75*period}
vdifference difference 0 pwl(0 50m {t1} 50m {t1+1n} -1m {t2} -1m {t2+1n} -50m {t3} -50m {t3+1n} 1m)
einp inp_source 0 vol='vicm + v(difference)/2'
einn inn_source 0 vol='vicm - v(difference)/2'
rinp inp_source inp 1k ; source impedance
rinn inn_source inn 1k
cinp inp 0 0.8p ; second integrator output, Ci2 and wiring
cinn inn 0 0.8p

* COMPARATOR AND ITS DAC DRIVE LOAD
xcomparator inp inn strobe q qb vdd_comparator 0 comparator
xdac q qb phi2d vdd_dac 0 positive_vrefp_b positive_vrefn negative_vrefp_b negative_vrefn dac_drive
cpositive_vrefp_b positive_vrefp_b 0 0.2p ; Cs1 and Cd2 VREFP switch gates and wiring
cnegative_vrefp_b negative_vrefp_b 0 0.2p
cpositive_vrefn positive_vrefn 0 0.1p ; Cs1 and Cd2 VREFN switch gates and wiring
cnegative_vrefn negative_vrefn 0 0.1p

.csparam supply={vdd}
.csparam period={1/fclk}

.control
set noaskquit
save strobe q qb inp inn vdd_comparator#branch vdd_dac#branch
* The run stops 20 ns after the last measured strobe. Up to there it takes the same steps as a
* four-clock run and gives the same figures to the printed digits.
let t_stop = 10n + 3*period + 20n
tran 20p $&t_stop 0 20p

* strobe times
let half = supply/2
let t_fall_strobe = 10n + period - 1n
let t_rise_strobe = 10n + 3*period - 1n

* START FROM THE OPPOSITE RAIL
meas tran q_before_minus find v(q) at=$&t_fall_strobe
meas tran q_before_plus find v(q) at=$&t_rise_strobe
echo q_before_minus = $&q_before_minus
echo q_before_plus = $&q_before_plus
if q_before_minus < 0.9*supply
  echo Error: q is not high before the -1 mV strobe
end
if q_before_plus > 0.1*supply
  echo Error: q is not low before the +1 mV strobe
end

* RESOLVE TIMES
let t_resolve_fall = -1
let t_resolve_rise = -1
meas tran t_resolve_fall trig v(strobe) val=$&half td=$&t_fall_strobe rise=1 targ v(q) val=$&half td=$&t_fall_strobe fall=1
meas tran t_resolve_rise trig v(strobe) val=$&half td=$&t_rise_strobe rise=1 targ v(q) val=$&half td=$&t_rise_strobe rise=1
if t_resolve_fall < 0
  echo Error: q did not fall after the -1 mV strobe
end
if t_resolve_rise < 0
  echo Error: q did not rise after the +1 mV strobe
end
let resolve_fall_ns = t_resolve_fall*1e9
let resolve_rise_ns = t_resolve_rise*1e9
let resolve_ns = max(resolve_fall_ns, resolve_rise_ns)
echo resolve_fall_ns = $&resolve_fall_ns
echo resolve_rise_ns = $&resolve_rise_ns
echo resolve_ns = $&resolve_ns

* SUPPLY CURRENT OVER FOUR STROBES
meas tran comparator_current avg vdd_comparator#branch from=10n to=$&t_rise_strobe
meas tran dac_current avg vdd_dac#branch from=10n to=$&t_rise_strobe
let comparator_idd_ua = -comparator_current*1e6
let dac_idd_ua = -dac_current*1e6
echo comparator_idd_ua = $&comparator_idd_ua
echo dac_idd_ua = $&dac_idd_ua
quit
.endc
.end

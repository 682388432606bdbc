clock_gen non-overlap, phase widths and edges

* SUPPLIES AND CLOCK
.param period={1/fclk}
vdd_heavy vdd_heavy 0 {vdd}
vdd_real vdd_real 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 10n 1n 1n {period/2-1n} {period})
rclk clk_source clk 50

* EVERY OUTPUT AT 0.5 PF
xheavy clk heavy_phi1 heavy_phi1b heavy_phi1d heavy_phi1db heavy_phi2 heavy_phi2b heavy_phi2d heavy_phi2db vdd_heavy 0 clock_gen
cheavy_phi1 heavy_phi1 0 0.5p
cheavy_phi1b heavy_phi1b 0 0.5p
cheavy_phi1d heavy_phi1d 0 0.5p
cheavy_phi1db heavy_phi1db 0 0.5p
cheavy_phi2 heavy_phi2 0 0.5p
cheavy_phi2b heavy_phi2b 0 0.5p
cheavy_phi2d heavy_phi2d 0 0.5p
cheavy_phi2db heavy_phi2db 0 0.5p

* ESTIMATED SWITCH LOADS
* Gate and wire loads estimated from the integrators' switch sizes and
* rounded up: input transmission gates of both integrators on phi1d,
* bottom-plate, summing, CMFB and strobe gates on the plain phases,
* dac_drive and the Cs2 plate switch on phi2d.
xreal clk real_phi1 real_phi1b real_phi1d real_phi1db real_phi2 real_phi2b real_phi2d real_phi2db vdd_real 0 clock_gen
creal_phi1 real_phi1 0 0.2p
creal_phi1b real_phi1b 0 0.1p
creal_phi1d real_phi1d 0 0.4p
creal_phi1db real_phi1db 0 0.4p
creal_phi2 real_phi2 0 0.2p
creal_phi2b real_phi2b 0 0.1p
creal_phi2d real_phi2d 0 0.1p
creal_phi2db real_phi2db 0 0.1p

.csparam supply={vdd}
.csparam period={1/fclk}

.control
set noaskquit
save clk vdd_real#branch vdd_heavy#branch
+ heavy_phi1 heavy_phi1b heavy_phi1d heavy_phi1db heavy_phi2 heavy_phi2b heavy_phi2d heavy_phi2db
+ real_phi1 real_phi1b real_phi1d real_phi1db real_phi2 real_phi2b real_phi2d real_phi2db
* Steps of up to 200 ps at reltol 1e-5 give every edge, gap, width and current within 0.31% of
* steps of up to 20 ps at reltol 1e-4 at the three corners, in less than half the time points. The
* run stops 20 ns after the last phase 1 that the widths use.
option reltol=1e-5
tran 20p 520n 0 200p

* measurement window
* The second clock cycle is measured, after the first has set both latches.
let half = supply/2
let low = 0.2*supply
let high = 0.8*supply
let edge_low = 0.1*supply
let edge_high = 0.9*supply
let t_phase1 = 10n + period + period/4
let t_phase2 = t_phase1 + period/2
let t_next = t_phase1 + period

* PHASE EDGES AT HALF SUPPLY
* Each pass clears its measures first, because a failed measure would
* otherwise keep the value of the pass before.
foreach load heavy real
  unlet t_phi1_fall t_phi1b_rise t_phi1d_fall t_phi2_rise t_phi2b_fall t_phi2_fall
  unlet t_phi2b_rise t_phi2d_fall t_phi1_rise t_phi1b_fall t_phi1_fall_next
  meas tran t_phi1_fall when v({$load}_phi1)=$&half fall=1 from=$&t_phase1
  meas tran t_phi1b_rise when v({$load}_phi1b)=$&half rise=1 from=$&t_phase1
  meas tran t_phi1d_fall when v({$load}_phi1d)=$&half fall=1 from=$&t_phase1
  meas tran t_phi2_rise when v({$load}_phi2)=$&half rise=1 from=$&t_phase1
  meas tran t_phi2b_fall when v({$load}_phi2b)=$&half fall=1 from=$&t_phase1
  meas tran t_phi2_fall when v({$load}_phi2)=$&half fall=1 from=$&t_phase2
  meas tran t_phi2b_rise when v({$load}_phi2b)=$&half rise=1 from=$&t_phase2
  meas tran t_phi2d_fall when v({$load}_phi2d)=$&half fall=1 from=$&t_phase2
  meas tran t_phi1_rise when v({$load}_phi1)=$&half rise=1 from=$&t_phase2
  meas tran t_phi1b_fall when v({$load}_phi1b)=$&half fall=1 from=$&t_phase2
  meas tran t_phi1_fall_next when v({$load}_phi1)=$&half fall=1 from=$&t_next

  let gap12_ns = (t_phi2_rise - t_phi1_fall)*1e9
  let gap21_ns = (t_phi1_rise - t_phi2_fall)*1e9
  let delayed_gap12_ns = (t_phi2_rise - t_phi1d_fall)*1e9
  let delayed_gap21_ns = (t_phi1_rise - t_phi2d_fall)*1e9
  let phi1d_delay_ns = (t_phi1d_fall - t_phi1_fall)*1e9
  let phi2d_delay_ns = (t_phi2d_fall - t_phi2_fall)*1e9
  let phi1_width_ns = (t_phi1_fall_next - t_phi1_rise)*1e9
  let phi2_width_ns = (t_phi2_fall - t_phi2_rise)*1e9
  compose skews values (t_phi1b_rise-t_phi1_fall) (t_phi1b_fall-t_phi1_rise) (t_phi2b_rise-t_phi2_fall) (t_phi2b_fall-t_phi2_rise)
  let complement_skew_ns = vecmax(abs(skews))*1e9
  echo {$load}_gap12_ns = $&gap12_ns
  echo {$load}_gap21_ns = $&gap21_ns
  echo {$load}_delayed_gap12_ns = $&delayed_gap12_ns
  echo {$load}_delayed_gap21_ns = $&delayed_gap21_ns
  echo {$load}_phi1d_delay_ns = $&phi1d_delay_ns
  echo {$load}_phi2d_delay_ns = $&phi2d_delay_ns
  echo {$load}_phi1_width_ns = $&phi1_width_ns
  echo {$load}_phi2_width_ns = $&phi2_width_ns
  echo {$load}_complement_skew_ns = $&complement_skew_ns
end

* EDGES INTO 0.5 PF, 10 TO 90 PERCENT
let edge_worst = 0
foreach name phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise trig v(heavy_$name) val=$&edge_low rise=1 from=$&t_phase1 targ v(heavy_$name) val=$&edge_high rise=1 from=$&t_phase1
  meas tran t_fall trig v(heavy_$name) val=$&edge_high fall=1 from=$&t_phase1 targ v(heavy_$name) val=$&edge_low fall=1 from=$&t_phase1
  if t_rise < 0 | t_fall < 0
    echo Error: no full edge on $name
  end
  let rise_ns = t_rise*1e9
  let fall_ns = t_fall*1e9
  echo {$name}_rise_ns = $&rise_ns
  echo {$name}_fall_ns = $&fall_ns
  let edge_worst = max(edge_worst, max(rise_ns, fall_ns))
end
echo edge_ns = $&edge_worst

* CLEAR GAP
* Every switch of the closing phase must be off (n gates below 20% of the
* supply, p gates above 80%) before any switch of the opening phase starts.
let clear_worst = 1e3
foreach load heavy real
  foreach pair 12 21
    if $pair = 12
      set closing = 1
      set opening = 2
      let t_start = t_phase1
    else
      set closing = 2
      set opening = 1
      let t_start = t_phase2
    end
    unlet t_off t_off_d t_off_b t_off_db t_on t_on_d t_on_b t_on_db
    meas tran t_off when v({$load}_phi{$closing})=$&low fall=1 from=$&t_start
    meas tran t_off_d when v({$load}_phi{$closing}d)=$&low fall=1 from=$&t_start
    meas tran t_off_b when v({$load}_phi{$closing}b)=$&high rise=1 from=$&t_start
    meas tran t_off_db when v({$load}_phi{$closing}db)=$&high rise=1 from=$&t_start
    meas tran t_on when v({$load}_phi{$opening})=$&low rise=1 from=$&t_start
    meas tran t_on_d when v({$load}_phi{$opening}d)=$&low rise=1 from=$&t_start
    meas tran t_on_b when v({$load}_phi{$opening}b)=$&high fall=1 from=$&t_start
    meas tran t_on_db when v({$load}_phi{$opening}db)=$&high fall=1 from=$&t_start
    let t_last_off = max(max(t_off, t_off_d), max(t_off_b, t_off_db))
    let t_first_on = min(min(t_on, t_on_d), min(t_on_b, t_on_db))
    let clear_ns = (t_first_on - t_last_off)*1e9
    echo {$load}_clear{$pair}_ns = $&clear_ns
    let clear_worst = min(clear_worst, clear_ns)
  end
end
echo clear_ns = $&clear_worst

* SUPPLY CURRENT OVER ONE CLOCK
meas tran idd_real avg vdd_real#branch from=$&t_phase1 to=$&t_next
meas tran idd_heavy avg vdd_heavy#branch from=$&t_phase1 to=$&t_next
let real_idd_ua = -idd_real*1e6
let heavy_idd_ua = -idd_heavy*1e6
echo idd_ua = $&real_idd_ua
echo heavy_idd_ua = $&heavy_idd_ua
quit
.endc
.end

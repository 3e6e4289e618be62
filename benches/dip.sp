NOTIS flags through supply dips to 1.3 V, 0.9 V and 0.5 V
* Each dip falls in 1 us, stays down for 20 us and rises in 1 us. The dips are
* 90 us apart, so that every flag has 68 us to come right before the next one.
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd}
+ 80u {vdd} 81u 1.3 101u 1.3 102u {vdd}
+ 170u {vdd} 171u 0.9 191u 0.9 192u {vdd}
+ 260u {vdd} 261u 0.5 281u 0.5 282u {vdd})
.include benches/notis_dut.inc

.save v(vddi) v(shdn) v(warn) v(valid) v(xdut.vref)

.control
let shdn_lowest = 1
let valid_high_us = 0
let flags_last_us = 0

foreach celsius 112 -40
  option temp = $celsius
  tran 0.1u 350u
  let hot = $celsius gt 0

  * SHUTDOWN HELD WHILE HOT
  if hot gt 0
    let above = v(vddi) gt 1.2
    let fraction = v(shdn) / v(vddi)
    let lowest = vecmin(fraction * above + (1 - above))
    echo dips at $celsius C: SHDN lowest $&lowest of the supply while it is above 1.2 V
    let shdn_lowest = lowest

    * waveforms for the datasheet
    set wr_singlescale
    set wr_vecnames
    wrdata dip_hot.data v(vddi) v(xdut.vref) v(valid) v(shdn)
  end

  * required flag states
  if hot gt 0
    let wrong = (v(shdn) lt 0.9 * v(vddi)) + (v(warn) lt 0.9 * v(vddi))
  else
    let wrong = (v(shdn) gt 0.1 * v(vddi)) + (v(warn) gt 0.1 * v(vddi))
  end
  let wrong = wrong gt 0
  let valid_high = v(valid) gt 0.5 * v(vddi)

  foreach start 80 170 260
    let fall = $start * 1e-6
    let back = fall + 22e-6
    let until = fall + 90e-6

    * settled before the dip
    let before = (time gt fall - 2e-6) * (time lt fall)
    let ready = (vecmax(wrong * before) = 0)
    let ready = ready * (vecmin(valid_high * before + (1 - before)) gt 0)
    if ready = 0
      echo dips at $celsius C: flags or VALID not right before the dip at $start us
      let flags_last_us = 1e3
    end

    * VALID LOW AT THE BOTTOM
    let bottom = (time ge fall + 2e-6) * (time le fall + 21e-6)
    let high_time = integ(valid_high * bottom)
    let high_us = high_time[length(time) - 1] * 1e6
    echo dips at $celsius C, dip at $start us: VALID high for $&high_us us at the bottom
    let valid_high_us = valid_high_us + high_us

    * FLAGS RIGHT AFTER THE RETURN
    let after = (time ge back) * (time lt until)
    let last_us = (vecmax(time * wrong * after) - back) * 1e6
    let last_us = last_us * (last_us gt 0)
    let valid_back = vecmax(time * (1 - valid_high) * after)
    let valid_back_us = (valid_back - back) * 1e6
    let valid_back_us = valid_back_us * (valid_back_us gt 0)
    echo dips at $celsius C, dip at $start us: flags right $&last_us us and VALID high $&valid_back_us us after the supply returns
    if last_us gt flags_last_us
      let flags_last_us = last_us
    end
  end
end

echo shdn_min_fraction = $&shdn_lowest
echo valid_high_us = $&valid_high_us
echo flags_valid_us = $&flags_last_us
.endc
.end

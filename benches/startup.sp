NOTIS start-up after a 10 us supply ramp
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
.include benches/notis_dut.inc

* die temperature as a node, for the flags' required states
Btemp die_temp 0 v=temper

.save v(vddi) v(xdut.vref) v(shdn) v(warn) v(valid) v(die_temp)
.save v(xdut.va) v(xdut.vb) v(xdut.vptat) v(xdut.pg) v(xdut.ibop) v(xdut.tsh) v(xdut.tsl) v(xdut.twh) v(xdut.twl)
.save v(xdut.xbgr.e2) v(xdut.xbgr.e3) v(xdut.xladder.fine20) v(xdut.xladder.base_fine)
.save v(xdut.xopamp.first) v(xdut.xopamp.mirror) v(xdut.xopamp.pbias) v(xdut.xopamp.tail)
.csparam nominal_vdd={vdd}

* Trapezoidal integration rings on the taps after the hold switches open, by up to
* 0.9 mV at fast with the comparator extracted, so the start-up is integrated by Gear.
.option method=gear

.control
* POWER-UP
tran 0.1u 150u
set powerup = $curplot
let vref_powerup = v(xdut.vref)[length(time) - 1]
set vref_powerup = $&vref_powerup
let celsius = v(die_temp)[0]
set corner_temp = $&celsius

* SETTLED REFERENCE
* From an operating point at this corner, judged against the power-up's final VREF,
* and moved by 2 mC where Newton lands on a false branch.
set attempt = 0
set good = 0
while ($good = 0) and ($attempt lt 4)
  let shifted = $corner_temp + 0.002 * $attempt
  set celsius = $&shifted
  option temp = $celsius
  op
  let top = nominal_vdd + 0.05
  let outside = 0
.include benches/guard_nodes.inc
  let va_vb = v(xdut.va) - v(xdut.vb)
  let plausible = (abs(v(xdut.vref) - $vref_powerup) lt 0.02 * $vref_powerup) * (abs(va_vb) lt 1e-3) * (outside = 0)
  let vref_settled = v(xdut.vref)
  set vref_settled = $&vref_settled
  if plausible gt 0
    set good = 1
  else
    echo false operating point at $celsius C, VREF $vref_settled V, VA - VB $&va_vb V, $&outside nodes outside the rails
  end
  let next = $attempt + 1
  set attempt = $&next
end
echo settled reference $vref_settled V at $celsius C, power-up reference $vref_powerup V
setplot $powerup

* waveforms for the datasheet
set wr_singlescale
set wr_vecnames
wrdata startup.data v(vddi) v(xdut.vref) v(shdn) v(warn) v(valid)

* states that the temperature requires, outside every allowed trip band
let celsius = v(die_temp)[0]
let shdn_high = celsius ge 117
let shdn_low = celsius le 85
let warn_high = celsius ge 92
let warn_low = celsius le 60
let judged = (shdn_high + shdn_low) * (warn_high + warn_low)
set shdn_high = $&shdn_high
set shdn_low = $&shdn_low
set warn_high = $&warn_high
set warn_low = $&warn_low
set judged = $&judged
if $judged = 0
  echo no required flag state at $&celsius C, so the flags cannot be judged here
end

let vdd = nominal_vdd
let vref = v(xdut.vref)

* reference: last time outside 1 %
let outside = abs(vref - $vref_settled) gt 0.01 * $vref_settled
let settle_us = vecmax(time * outside) * 1e6

* reference must hold still over the last 20 us
let late = time gt 130e-6
let drift = vecmax(abs(vref - $vref_settled) * late) / $vref_settled
echo reference drift over the last 20 us $&drift
if drift gt 1e-3
  echo reference still moving at the end of the run
  let settle_us = 1e3
end

* flags: last time not at the required rail
let shdn_wrong = $shdn_high * (v(shdn) lt 0.9 * vdd) + $shdn_low * (v(shdn) gt 0.1 * vdd)
let warn_wrong = $warn_high * (v(warn) lt 0.9 * vdd) + $warn_low * (v(warn) gt 0.1 * vdd)
let valid_us = vecmax(time * (shdn_wrong + warn_wrong gt 0)) * 1e6
let shdn_end = v(shdn)[length(time) - 1]
let warn_end = v(warn)[length(time) - 1]
echo flags at the end: SHDN $&shdn_end V, WARN $&warn_end V
if $judged = 0
  let valid_us = 1e3
end

* VALID: its last rise through half the supply
let points = length(time)
let valid_high = v(valid) gt (0.5 * nominal_vdd)
let valid_rise = valid_high[1,points - 1] - valid_high[0,points - 2]
let rise_times = time[1,points - 1] * (valid_rise gt 0)
let release = vecmax(rise_times)
let valid_end = valid_high[points - 1]
let release_us = release * 1e6
if (release = 0) or (valid_end = 0)
  echo VALID never released
  let release_us = 1e3
end

* reference and the comparators' inputs at the release, against the end of the run
* Read on the last point before VALID's last rise passes a tenth of the supply. VALID's
* edge couples into the taps through the hold switches' gates, and they put a step of
* tens of ns on VPTAT and the taps as they open, which the filter, open by then, keeps
* from the comparator. Read at half the supply, the extracted comparator showed that
* step (8.3 mV at tt).
let vref_peak = vecmax(vref)
let valid_started = v(valid) gt (0.1 * nominal_vdd)
let valid_start = valid_started[1,points - 1] - valid_started[0,points - 2]
let last_held = vecmax(time[0,points - 2] * (valid_start gt 0))
let at_release = time eq last_held
let vref_release = vecmax(vref * at_release)
let release_error_pct = 100 * (vref_release - $vref_settled) / $vref_settled
let shdn_margin = v(xdut.vptat) - v(xdut.tsh)
let warn_margin = v(xdut.vptat) - v(xdut.twh)
let shdn_shift = (vecmax(shdn_margin * at_release) + vecmin(shdn_margin * at_release) - shdn_margin[points - 1]) * 1e3
let warn_shift = (vecmax(warn_margin * at_release) + vecmin(warn_margin * at_release) - warn_margin[points - 1]) * 1e3
echo at the release: VREF $&vref_release V, VPTAT - TSH off its final value by $&shdn_shift mV, VPTAT - TWH by $&warn_shift mV
let tap_error = shdn_shift
if abs(warn_shift) gt abs(shdn_shift)
  let tap_error = warn_shift
end
if release_us ge 1e3
  let release_error_pct = 1e3
  let tap_error = 1e3
end

* no figure without a plausible settled reference
if $good = 0
  echo no plausible operating point after four tries, so the settling cannot be judged
else
  echo vref_settle_us = $&settle_us
  echo flags_valid_us = $&valid_us
  echo valid_release_us = $&release_us
  echo vref_peak_v = $&vref_peak
  echo vref_release_error_pct = $&release_error_pct
  echo release_tap_error_mv = $&tap_error
end
.endc
.end

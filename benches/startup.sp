NOTIS start-up after a 10 us supply ramp
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
.include benches/notis_dut.inc

* die temperature as a node, for the flags' required states
Btemp die_temp 0 v=temper

.save v(vddi) v(xdut.vref) v(shdn) v(warn) v(die_temp)
.csparam nominal_vdd={vdd}

.control
* settled reference at this corner
op
let vref_settled = v(xdut.vref)
let celsius = v(die_temp)
echo settled reference $&vref_settled V at $&celsius C

* states that the temperature requires, outside every allowed trip band
let shdn_high = celsius ge 117
let shdn_low = celsius le 85
let warn_high = celsius ge 92
let warn_low = celsius le 60
let judged = (shdn_high + shdn_low) * (warn_high + warn_low)
set vref_settled = $&vref_settled
set shdn_high = $&shdn_high
set shdn_low = $&shdn_low
set warn_high = $&warn_high
set warn_low = $&warn_low
set judged = $&judged
if $judged = 0
  echo no required flag state at $&celsius C, so the flags cannot be judged here
end

tran 0.1u 150u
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

echo vref_settle_us = $&settle_us
echo flags_valid_us = $&valid_us
.endc
.end

* POWER-UPS WITH THE DIE BESIDE THE TRIPS
* The including deck sets .csparam first_celsius and second_celsius. A flag whose
* trip lies at least 3 C below the die must read high from the end of the ramp on;
* one whose falling trip lies at least 3 C above the die must be low within 50 us.

Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
.include benches/notis_dut.inc

.save v(vddi) v(shdn) v(warn) v(valid) v(xdut.vref)
.csparam ramp_end=10e-6

.control
let hot_lowest = 1
let cold_last_us = 0
let judged_hot = 0
let judged_cold = 0

let first = first_celsius
let second = second_celsius
set first = $&first
set second = $&second

foreach celsius $first $second
  option temp = $celsius
  tran 0.1u 120u

  * flag states that the temperature requires
  let shdn_hot = $celsius ge 109
  let shdn_cold = $celsius le 97.5
  let warn_hot = $celsius ge 84
  let warn_cold = $celsius le 72
  let supply_up = time ge ramp_end

  foreach flag shdn warn
    let hot = {$flag}_hot
    let cold = {$flag}_cold
    if hot gt 0
      let fraction = v({$flag}) / v(vddi)
      let lowest = vecmin(fraction * supply_up + (1 - supply_up))
      echo power-up at $celsius C: $flag high, lowest $&lowest of the supply after the ramp
      if lowest lt hot_lowest
        let hot_lowest = lowest
      end
      let judged_hot = judged_hot + 1
    end
    if cold gt 0
      let wrong = v({$flag}) gt 0.1 * v(vddi)
      let last_us = vecmax(time * wrong) * 1e6
      echo power-up at $celsius C: $flag low, last wrong at $&last_us us
      if last_us gt cold_last_us
        let cold_last_us = last_us
      end
      let judged_cold = judged_cold + 1
    end
  end

  let last = length(time) - 1
  let valid_end = v(valid)[last]
  let valid_wrong = v(valid) lt 0.9 * v(vddi)
  let valid_last_us = vecmax(time * valid_wrong) * 1e6
  echo power-up at $celsius C: VALID $&valid_end V at the end and last low at $&valid_last_us us
  if valid_end lt 0.9 * v(vddi)[last]
    echo VALID is not high at the end of the run at $celsius C
    let cold_last_us = 1e3
  end
end

* a bench with no flag on one side prints nothing for that side
if judged_hot gt 0
  echo hot_flag_min_fraction = $&hot_lowest
end
if judged_cold gt 0
  echo cold_flags_valid_us = $&cold_last_us
end
.endc

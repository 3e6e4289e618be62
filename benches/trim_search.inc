* ONE-POINT TRIM OF THE SHUTDOWN TRIP
* Runs ahead of the bisection in benches/trip_search.inc, on the same netlist and
* mismatch draw. The including deck sets .csparam trim_celsius and code_hold_us, and
* holds trim_watch at trim_armed times SHDN.
* The search leaves the kept code in the code parameters, so the bisection that
* follows finds the trimmed rising trip.

.control
let nominal = nominal_vdd
set supply = $&nominal
let celsius = trim_celsius
set celsius = $&celsius
let hold = code_hold_us * 1e-6
set hold = $&hold
set codes = ( 7 6 5 4 3 2 1 0 -1 -2 -3 -4 -5 -6 -7 -8 )

* POWER-UP REFERENCE AT CODE +7
alterparam supply_start = 0
alterparam ic_shdn = 0
alterparam ic_shdn_b = 0
alterparam ic_warn = 0
alterparam ic_warn_b = 0
foreach bit 0 1 2
  alterparam code{$bit} = 1
  alterparam new{$bit} = 1
end
alterparam code3 = 0
alterparam new3 = 0
foreach node vref pg va vb vptat ibop e2 e3 fine20 base_fine first mirror pbias tail
  alterparam pin_{$node} = 0
end
reset
option temp = $celsius
tran 0.2u 150u
let vref_powerup = v(xdut.vref)[length(v(xdut.vref)) - 1]
set vref_powerup = $&vref_powerup
echo trim reference from a power-up at $celsius C: VREF $vref_powerup V

* GUARDED START AT CODE +7, SHDN LOW
alterparam supply_start = $supply
alterparam ic_shdn = 0
alterparam ic_shdn_b = $supply
alterparam ic_warn = $supply
alterparam ic_warn_b = 0
reset
set target = $celsius
set attempt = 0
set good = 0
while ($good = 0) and ($attempt lt 4)
  let shifted = $target + 0.002 * $attempt
  set celsius = $&shifted
  option temp = $celsius
  op
  let va_vb = v(xdut.va) - v(xdut.vb)
  let top = $supply + 0.05
  let outside = 0
.include benches/guard_nodes.inc
  let plausible = (abs(v(xdut.vref) - $vref_powerup) lt 0.02 * $vref_powerup) * (abs(va_vb) lt 1e-3) * (outside = 0)
  if plausible gt 0
    set good = 1
  else
    let vref_false = v(xdut.vref)
    echo false operating point at $celsius C, VREF $&vref_false V, VA - VB $&va_vb V, $&outside nodes outside the rails
  end
  let next = $attempt + 1
  set attempt = $&next
end
if $good = 0
  echo trim unsettled at $celsius C after four tries
end
foreach node vref pg va vb vptat ibop
  let pin = v(xdut.{$node})
  alterparam pin_{$node} = $&pin
end
foreach node e2 e3
  let pin = v(xdut.xbgr.{$node})
  alterparam pin_{$node} = $&pin
end
foreach node fine20 base_fine
  let pin = v(xdut.xladder.{$node})
  alterparam pin_{$node} = $&pin
end
foreach node first mirror pbias tail
  let pin = v(xdut.xopamp.{$node})
  alterparam pin_{$node} = $&pin
end
reset

* CODE SEQUENCE
* One write a hold, every pin in the same write with 100 ns edges, from +7 down to -8.
set wave0 = ( 0 1 )
set wave1 = ( 0 1 )
set wave2 = ( 0 1 )
set wave3 = ( 0 0 )
set prior0 = 1
set prior1 = 1
set prior2 = 1
set prior3 = 0
let write = 0
foreach code $codes
  if $code lt 7
    let write = write + 1
    let edge_start = write * $hold
    let edge_end = edge_start + 100e-9
    set edge_start = $&edge_start
    set edge_end = $&edge_end
    let unsigned = $code + 16 * ($code lt 0)
    let level0 = unsigned - 2 * floor(unsigned / 2)
    let level1 = floor(unsigned / 2) - 2 * floor(unsigned / 4)
    let level2 = floor(unsigned / 4) - 2 * floor(unsigned / 8)
    let level3 = floor(unsigned / 8) - 2 * floor(unsigned / 16)
    set wave0 = ( $wave0 $edge_start $prior0 $edge_end $&level0 )
    set wave1 = ( $wave1 $edge_start $prior1 $edge_end $&level1 )
    set wave2 = ( $wave2 $edge_start $prior2 $edge_end $&level2 )
    set wave3 = ( $wave3 $edge_start $prior3 $edge_end $&level3 )
    set prior0 = $&level0
    set prior1 = $&level1
    set prior2 = $&level2
    set prior3 = $&level3
  end
end
alter @vcode0[pwl] = [ $wave0 ]
alter @vcode1[pwl] = [ $wave1 ]
alter @vcode2[pwl] = [ $wave2 ]
alter @vcode3[pwl] = [ $wave3 ]
* The transient stops once SHDN rises, through a node that the bisection after it
* leaves at zero.
let stop = 16 * $hold
set stop = $&stop
let high_level = 0.9 * $supply
set high_level = $&high_level
stop when v(trim_watch) > $high_level
option temp = $celsius
tran 0.2u $stop

* FIRST CODE WITH SHDN HIGH
* Each code is read at the end of its hold, just before the next write, or where the
* transient stopped.
set kept = none
let write = 0
let end_time = time[length(time) - 1]
foreach code $codes
  strcmp unset_kept $kept "none"
  let write = write + 1
  let read_time = write * $hold - 0.5e-6
  if ($unset_kept = 0) and (read_time lt end_time)
    set read_time = $&read_time
    meas tran shdn_level find v(shdn) at=$read_time
    meas tran tsh_level find v(xdut.tsh) at=$read_time
    meas tran vptat_level find v(xdut.vptat) at=$read_time
  else
    let shdn_level = v(shdn)[length(time) - 1]
    let tsh_level = v(xdut.tsh)[length(time) - 1]
    let vptat_level = v(xdut.vptat)[length(time) - 1]
  end
  if $unset_kept = 0
    echo trim code $code SHDN $&shdn_level V TSH $&tsh_level V VPTAT $&vptat_level V
    if shdn_level gt $high_level
      set kept = $code
    end
  end
end
alterparam trim_armed = 0
strcmp unset_kept $kept "none"
if $unset_kept = 0
  echo trim found no code that raises SHDN
else
  echo trim kept code $kept at $celsius C

  * KEPT CODE INTO THE STATIC PINS
  let unsigned = $kept + 16 * ($kept lt 0)
  let level0 = unsigned - 2 * floor(unsigned / 2)
  let level1 = floor(unsigned / 2) - 2 * floor(unsigned / 4)
  let level2 = floor(unsigned / 4) - 2 * floor(unsigned / 8)
  let level3 = floor(unsigned / 8) - 2 * floor(unsigned / 16)
  alterparam code0 = $&level0
  alterparam new0 = $&level0
  alterparam code1 = $&level1
  alterparam new1 = $&level1
  alterparam code2 = $&level2
  alterparam new2 = $&level2
  alterparam code3 = $&level3
  alterparam new3 = $&level3
end
.endc

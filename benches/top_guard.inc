* OPERATING POINT FOR THE STATE-STARTED RUN
* The including deck sets .csparam state_celsius and vref_powerup. The run that
* follows holds the core at the operating point printed here, because the logic's
* co-simulation allows one analysis a run and no reset.
.control
let vdd = nominal_vdd
set vdd = $&vdd
let target = state_celsius
set vref_powerup = $&vref_powerup
set attempt = 0
set good = 0
while ($good = 0) and ($attempt lt 4)
  let shifted = target + 0.002 * $attempt
  set celsius = $&shifted
  option temp = $celsius
  op
  let top = $vdd + 0.05
  let outside = 0
.include benches/guard_nodes.inc
  let va_vb = v(xdut.va) - v(xdut.vb)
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
  echo guard failed after four tries
else
  echo celsius $celsius
  let settled = v(xdut.vref)
  let tsl = v(xdut.tsl)
  let twh = v(xdut.twh)
  echo settled $&settled
  echo tap tsl $&tsl
  echo tap twh $&twh
  foreach node vref pg va vb vptat ibop
    let pin = v(xdut.{$node})
    echo pin $node $&pin
  end
  foreach node e2 e3
    let pin = v(xdut.xbgr.{$node})
    echo pin $node $&pin
  end
  foreach node fine20 base_fine
    let pin = v(xdut.xladder.{$node})
    echo pin $node $&pin
  end
  foreach node first mirror pbias tail
    let pin = v(xdut.xopamp.{$node})
    echo pin $node $&pin
  end
end
.endc

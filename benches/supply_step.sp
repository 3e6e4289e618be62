NOTIS flags held at mid-band through supply steps
.param vsupply={vdd} supply_start={vdd} step_mv=20
Vdd vdd 0 dc {vsupply} pwl(0 {supply_start} 5u {vsupply} 5.1u {vsupply - step_mv * 1e-3} 25u {vsupply - step_mv * 1e-3}
+ 25.1u {vsupply} 45u {vsupply} 45.1u {vsupply + step_mv * 1e-3} 65u {vsupply + step_mv * 1e-3} 65.1u {vsupply})
.include benches/notis_dut.inc

.param ic_shdn=0 ic_shdn_b=0 ic_warn=0 ic_warn_b=0
.ic v(xdut.xshdn.state)={ic_shdn} v(xdut.xshdn.outb)={ic_shdn_b} v(xdut.xwarn.state)={ic_warn} v(xdut.xwarn.outb)={ic_warn_b}

.save v(shdn) v(warn) v(vddi) v(xdut.vref) v(xdut.tsh) v(xdut.tsl) v(xdut.twh) v(xdut.twl)
.save v(xdut.va) v(xdut.vb) v(xdut.vptat) v(xdut.pg) v(xdut.ibop)
.save v(xdut.xbgr.e2) v(xdut.xbgr.e3) v(xdut.xladder.fine20) v(xdut.xladder.base_fine)
.save v(xdut.xopamp.first) v(xdut.xopamp.mirror) v(xdut.xopamp.pbias) v(xdut.xopamp.tail)
.save v(xdut.xshdn.in_filtered) v(xdut.xshdn.ref_filtered) v(xdut.xwarn.in_filtered) v(xdut.xwarn.ref_filtered)
.csparam nominal_vdd={vdd}

.control
let supply = nominal_vdd
set supply = $&supply
let half = nominal_vdd / 2
set half = $&half
let total_changes = 0
set unsearched = 0

* REFERENCE FROM A POWER-UP
alterparam supply_start = 0
reset
option temp = 90
tran 0.2u 150u
let vref_powerup = v(xdut.vref)[length(v(xdut.vref)) - 1]
set vref_powerup = $&vref_powerup
echo reference from a power-up at 90 C: VREF $vref_powerup V
alterparam supply_start = $supply

foreach flag shdn warn
  strcmp flag_differs $flag "shdn"
  if $flag_differs = 0
    set upper = tsh
    set lower = tsl
  else
    set upper = twh
    set lower = twl
  end

  * MID-BAND TEMPERATURE
  * VPTAT rises faster than the taps, so VPTAT less the middle of the band rises with temperature.
  reset
  set low = 40
  set high = 150
  repeat 14
    let middle = ($low + $high) / 2
    set middle = $&middle

    * Newton can land on the core's dead state (VREF near 0 V) or on a false branch. A
    * point needs VREF within 2 % of the power-up's and VA - VB under 1 mV, or it is moved
    * by 2 mC, up to four times.
    set tries = 0
    set settled = 0
    while ($settled = 0) and ($tries lt 4)
      let shifted = $middle + 0.002 * $tries
      set celsius = $&shifted
      option temp = $celsius
      op
      let settled = (abs(v(xdut.vref) - $vref_powerup) lt 0.02 * $vref_powerup) * (abs(v(xdut.va) - v(xdut.vb)) lt 1e-3)
      set settled = $&settled
      let next = $tries + 1
      set tries = $&next
    end
    if $settled = 0
      echo no plausible operating point near $middle C in the mid-band search of $flag
      let next = $unsearched + 1
      set unsearched = $&next
    end
    let above = v(xdut.vptat) gt (v(xdut.{$upper}) + v(xdut.{$lower})) / 2
    if above gt 0
      set high = $celsius
    else
      set low = $celsius
    end
  end
  let band_mv = (v(xdut.{$upper}) - v(xdut.{$lower})) * 1e3
  let under_upper_mv = (v(xdut.{$upper}) - v(xdut.vptat)) * 1e3
  echo mid-band of $flag at $celsius C: band $&band_mv mV, VPTAT $&under_upper_mv mV under the upper tap

  foreach start_level 0 $supply
    let inverse = $supply - $start_level
    if $flag_differs = 0
      alterparam ic_shdn = $start_level
      alterparam ic_shdn_b = $&inverse
      alterparam ic_warn = $supply
      alterparam ic_warn_b = 0
    else
      alterparam ic_warn = $start_level
      alterparam ic_warn_b = $&inverse
      alterparam ic_shdn = 0
      alterparam ic_shdn_b = $supply
    end
    reset

    * GUARDED OPERATING POINT, THEN THE STEPS
    set target = $celsius
    set attempt = 0
    set good = 0
    while ($good = 0) and ($attempt lt 4)
      let shifted = $target + 0.002 * $attempt
      set celsius = $&shifted
      option temp = $celsius
      op
      let vref_settled = v(xdut.vref)
      let va_vb = v(xdut.va) - v(xdut.vb)
      let top = $supply + 0.05
      let outside = 0
.include benches/guard_nodes.inc
      let plausible = (abs(vref_settled - $vref_powerup) lt 0.02 * $vref_powerup) * (abs(va_vb) lt 1e-3) * (outside = 0)
      set vref_settled = $&vref_settled
      if plausible gt 0
        * core nodes held at this operating point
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
        option temp = $celsius
        tran 0.1u 85u
        let vref_start = v(xdut.vref)[0]
        if abs(vref_start - $vref_settled) lt 0.5e-3 * $vref_settled
          set good = 1
        else
          echo transient at $celsius C started from VREF $&vref_start V, not $vref_settled V
        end
      else
        echo false operating point at $celsius C, VREF $vref_settled V, VA - VB $&va_vb V, $&outside nodes outside the rails
      end
      let next = $attempt + 1
      set attempt = $&next
    end

    * a run with no plausible start counts as a change, so the row fails
    if $good = 0
      echo no plausible operating point for $flag at $celsius C after four tries
      let changes = 1
    else
      let level = v({$flag}) gt $half
      let last = length(level) - 1
      let changes = mean(abs(level[1,last] - level[0,last - 1])) * last
      let start_wrong = abs(level[0] * $supply - $start_level) gt $half
      let changes = changes + start_wrong

      * closest approach of the comparator's filtered inputs, positive while the state holds
      * each comparator named in full, so that the path also names its net in the flat macro
      if $flag_differs = 0
        let gap = v(xdut.xshdn.ref_filtered) - v(xdut.xshdn.in_filtered)
      else
        let gap = v(xdut.xwarn.ref_filtered) - v(xdut.xwarn.in_filtered)
      end
      if $start_level gt 0
        let gap = -gap
      end
      let closest_mv = vecmin(gap) * 1e3
      let swing_mv = (vecmax(v(xdut.vptat) - v(xdut.{$upper})) - vecmin(v(xdut.vptat) - v(xdut.{$upper}))) * 1e3
      echo $flag started at $start_level V: $&changes changes, inputs come within $&closest_mv mV, VPTAT swings $&swing_mv mV against the tap
    end
    let total_changes = total_changes + changes
  end
end

* a mid-band search without a plausible point fails the row
let total_changes = total_changes + $unsearched
echo flag_changes = $&total_changes
.endc
.end

* BISECTION OF THE FLAG TRIPS IN TEMPERATURE
* The including deck sets .csparam supply_search: 0 for both flags in both
* directions at {vdd}, 1 for the rising shutdown trip at 1.62 V and at 1.98 V,
* 2 for the rising shutdown trip alone at {vdd}.

.param vsupply={vdd} supply_start={vdd}
Vdd vdd 0 dc {vsupply} pwl(0 {supply_start} 10u {vsupply})
.include benches/notis_dut.inc

* Each transient starts with the searched flag and its inverse held by .ic, so
* that its comparator starts in a known state on a known tap. REF is not held:
* with state and its inverse fixed, the operating point puts REF on the selected
* tap, and every step prints REF against the tap. The other comparator is held in
* the state it has near the searched trip, so that its own .ic jolts the solver
* only at the far end of the range.
.param ic_shdn=0 ic_shdn_b=1.8 ic_warn=0 ic_warn_b=1.8
.ic v(xdut.xshdn.state)={ic_shdn} v(xdut.xshdn.outb)={ic_shdn_b} v(xdut.xwarn.state)={ic_warn} v(xdut.xwarn.outb)={ic_warn_b}

* The same states as starting guesses for the plain operating points, which .ic does
* not reach. Without them an operating point within a few degrees of a comparator's
* threshold falls back on gmin stepping and takes about 40 times as long.
.nodeset v(xdut.xshdn.state)={ic_shdn} v(xdut.xshdn.outb)={ic_shdn_b} v(xdut.xwarn.state)={ic_warn} v(xdut.xwarn.outb)={ic_warn_b}

* Starting guesses for each comparator's tap and filter nodes, set before every
* transient from its guarded operating point, because the transient's own operating
* point once put a tap node on a false branch of the filter resistor's body.
.param guess_shdn_ref=0.61 guess_shdn_in=0.6 guess_warn_ref=0.57 guess_warn_in=0.6
.nodeset v(xdut.xshdn.ref)={guess_shdn_ref} v(xdut.xshdn.ref_filtered)={guess_shdn_ref} v(xdut.xshdn.in_filtered)={guess_shdn_in}
.nodeset v(xdut.xwarn.ref)={guess_warn_ref} v(xdut.xwarn.ref_filtered)={guess_warn_ref} v(xdut.xwarn.in_filtered)={guess_warn_in}

.save v(shdn) v(warn) v(vddi) v(xdut.vref) v(xdut.tsh) v(xdut.tsl) v(xdut.twh) v(xdut.twl)
.save v(xdut.xshdn.ref) v(xdut.xwarn.ref) v(xdut.va) v(xdut.vb) v(xdut.vptat) v(xdut.pg) v(xdut.ibop)
.save v(xdut.xbgr.e2) v(xdut.xbgr.e3) v(xdut.xladder.fine20) v(xdut.xladder.base_fine)
.save v(xdut.xopamp.first) v(xdut.xopamp.mirror) v(xdut.xopamp.pbias) v(xdut.xopamp.tail)
.csparam nominal_vdd={vdd}
.csparam transient_us=10

.control
* The searched tap's crossing of VPTAT is found first from guarded operating points
* over the whole range. Operating points leave out the comparator's offset, so the
* transients then bisect within 3 C of that crossing, which holds the trip of every
* part whose comparator offset stays under about 4.8 mV.
set range_low = 40
set range_high = 150
set point_resolution = 0.05
set point_limit = 16
set half_bracket = 3
set halvings = 7
let transient_runs = $halvings + 2
set transient_runs = $&transient_runs

let nominal = nominal_vdd
if supply_search = 1
  set flags = ( shdn )
  set directions = ( rise )
  set supplies = ( 1.62 1.98 )
else
  if supply_search = 2
    set flags = ( shdn )
    set directions = ( rise )
  else
    set flags = ( shdn warn )
    set directions = ( rise fall )
  end
  set supplies = ( $&nominal )
end
let stop = transient_us * 1e-6
set stop = $&stop

foreach supply $supplies

* REFERENCE FROM A POWER-UP
* A transient from zero supply cannot land on the false branches of an operating
* point, so every operating point is judged against the VREF it settles to.
alterparam vsupply = $supply
alterparam supply_start = 0
alterparam ic_shdn = 0
alterparam ic_shdn_b = 0
alterparam ic_warn = 0
alterparam ic_warn_b = 0
foreach node vref pg va vb vptat ibop e2 e3 fine20 base_fine first mirror pbias tail
  alterparam pin_{$node} = 0
end
reset
option temp = 105
tran 0.2u 150u
let vref_powerup = v(xdut.vref)[length(v(xdut.vref)) - 1]
set vref_powerup = $&vref_powerup
echo reference from a power-up to $supply V at 105 C: VREF $vref_powerup V
alterparam supply_start = $supply

foreach flag $flags
foreach direction $directions

  * starting states and tap of this search
  strcmp direction_differs $direction "rise"
  strcmp flag_differs $flag "shdn"
  if $direction_differs = 0
    set start_level = 0
  else
    set start_level = $supply
  end
  let inverse = $supply - $start_level
  alterparam vsupply = $supply
  if $flag_differs = 0
    set upper = tsh
    set lower = tsl
    alterparam ic_shdn = $start_level
    alterparam ic_shdn_b = $&inverse
    alterparam ic_warn = $supply
    alterparam ic_warn_b = 0
  else
    set upper = twh
    set lower = twl
    alterparam ic_warn = $start_level
    alterparam ic_warn_b = $&inverse
    alterparam ic_shdn = 0
    alterparam ic_shdn_b = $supply
  end
  if $direction_differs = 0
    set tap_node = $upper
  else
    set tap_node = $lower
  end
  reset

  * Operating points first (transient 0) over the whole range, then transients
  * (transient 1) within the bracket about the crossing. Each stage runs its two
  * ends first. The operating points then follow the straight line between the
  * bracket's ends, and the transients halve.
  set transient = 0
  set searching = 1
  set transients = 0
  set reruns = 0
  set points = 0
  set low = $range_low
  set high = $range_high
  let width = $range_high - $range_low
  set width = $&width
  set count = 0
  while $searching = 1

    if $count = 0
      set celsius = $low
    else
      if $count = 1
        set celsius = $high
      else
        if $transient = 0
          set celsius = $next_point
        else
          let middle = ($low + $high) / 2
          set celsius = $&middle
        end
      end
    end

    * GUARDED OPERATING POINT
    * The kit's resistors give Newton false solutions at some temperatures, and every
    * other start tried gave the same ones. A point that is implausible, or whose
    * transient does not start from it and on the selected tap, is moved by 1 mC, then
    * -1 mC, then 2 mC, and run again. A bracket's end moves inwards, so no move widens
    * the final bracket by more than 2 mC (0.047 C plus 2 mC stays within 0.05 C).
    set target = $celsius
    set inwards = 1
    if $count = 1
      set inwards = -1
    end
    set attempt = 0
    set step_runs = 0
    set good = 0
    while ($good = 0) and ($attempt lt 4)
      let shifted = $target + $inwards * 0.001 * (($attempt = 1) - ($attempt = 2) + 2 * ($attempt = 3))
      set celsius = $&shifted
      option temp = $celsius
      op
      let next = $points + 1
      set points = $&next
      let vref_settled = v(xdut.vref)
      let tap = v(xdut.{$tap_node})
      let vptat_settled = v(xdut.vptat)
      let va_vb = v(xdut.va) - v(xdut.vb)
      set vref_settled = $&vref_settled
      set tap = $&tap
      set vptat_settled = $&vptat_settled
      set va_vb = $&va_vb

      * nodes outside the rails
      let top = $supply + 0.05
      let outside = 0
.include benches/guard_nodes.inc
      let plausible = (abs(vref_settled - $vref_powerup) lt 0.02 * $vref_powerup) * (abs(va_vb) lt 1e-3) * (outside = 0)
      if plausible gt 0
        if $transient = 0
          set good = 1
        else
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

          * each comparator's tap and filter nodes guessed at its selected tap
          let guess_in = v(xdut.vptat)
          alterparam guess_shdn_in = $&guess_in
          alterparam guess_warn_in = $&guess_in
          alterparam guess_{$flag}_ref = $tap
          if $flag_differs = 0
            let guess_other = v(xdut.twl)
            alterparam guess_warn_ref = $&guess_other
          else
            let guess_other = v(xdut.tsh)
            alterparam guess_shdn_ref = $&guess_other
          end
          reset
          option temp = $celsius
          tran 0.2u $stop
          if $step_runs = 0
            let next = $transients + 1
            set transients = $&next
          else
            let next = $reruns + 1
            set reruns = $&next
          end
          set step_runs = 1
          * The comparator's tap node can land on a false branch of the filter resistor's
          * body in the transient's own operating point (REF near 2.7 V in one draw).
          let vref_start = v(xdut.vref)[0]
          if $flag_differs = 0
            let tap_start = v(xdut.xshdn.ref)[0]
          else
            let tap_start = v(xdut.xwarn.ref)[0]
          end
          if (abs(vref_start - $vref_settled) lt 0.5e-3 * $vref_settled) and (abs(tap_start - $tap) lt 1e-3)
            set good = 1
          else
            echo transient at $celsius C started from VREF $&vref_start V and REF $&tap_start V, not $vref_settled V and $tap V
          end
        end
      else
        echo false operating point at $celsius C, VREF $vref_settled V, VA - VB $va_vb V, $&outside nodes outside the rails
      end
      let next = $attempt + 1
      set attempt = $&next
    end
    * the extraction fails the whole search on this record
    if $good = 0
      echo unsettled $flag $direction $celsius $supply after four tries
      set searching = 0
    end

    * CROSSING OF VPTAT AND THE TAP
    if ($searching = 1) and ($transient = 0)
      echo point $flag $direction $celsius $supply $vptat_settled $tap $vref_settled $vref_powerup $va_vb
      let gap = $vptat_settled - $tap
      set gap = $&gap
      if $count = 0
        set low_gap = $gap
      end
      if $count = 1
        set high_gap = $gap
        set moved = none
        set same_side = 0
        if ($low_gap gt 0) or ($high_gap lt 0)
          echo VPTAT does not cross $tap_node from below between $low C and $high C
          set searching = 0
        end
      end
      if $count gt 1
        set before = $moved
        if $gap gt 0
          set high = $celsius
          set high_gap = $gap
          set moved = high
        else
          set low = $celsius
          set low_gap = $gap
          set moved = low
        end
        strcmp again $before $moved
        if $again = 0
          let next = $same_side + 1
          set same_side = $&next
        else
          set same_side = 1
        end
      end
      let next = $count + 1
      set count = $&next
      let width = $high - $low
      set width = $&width

      * Next point on the line through the bracket's ends, moved past its zero by
      * 0.4 of the resolution away from the side that moved last, so that a good
      * estimate closes the bracket. After three moves of one side, a halving.
      if $count gt 1
        if $width gt $point_resolution
          let estimate = $low - $low_gap * ($high - $low) / ($high_gap - $low_gap)
          strcmp moved_low $moved "low"
          strcmp moved_high $moved "high"
          if $moved_low = 0
            let estimate = estimate + 0.4 * $point_resolution
          end
          if $moved_high = 0
            let estimate = estimate - 0.4 * $point_resolution
          end
          let lowest = $low + $point_resolution / 10
          let highest = $high - $point_resolution / 10
          let estimate = estimate + (lowest - estimate) * (estimate lt lowest) - (estimate - highest) * (estimate gt highest)
          if $same_side ge 3
            let estimate = ($low + $high) / 2
          end
          set next_point = $&estimate
          if $count ge $point_limit
            echo no crossing of VPTAT and $tap_node narrower than $width C after $count operating points
            set searching = 0
          end

        * bracket for the transients
        else
          let crossing = ($low + $high) / 2
          let bracket_low = crossing - $half_bracket
          let bracket_high = crossing + $half_bracket
          set crossing = $&crossing
          set low = $&bracket_low
          set high = $&bracket_high
          echo crossing $flag $direction $supply $crossing
          set transient = 1
          set count = 0
        end
      end

    * TRANSIENT FROM THE STATE
    else
      if $searching = 1
        let out = v({$flag})
        let last = length(out) - 1
        let out_end = out[last]

        * a flag still between the rails is run once more, ten times longer
        if (out_end gt 0.1 * $supply) and (out_end lt 0.9 * $supply)
          echo flag at $&out_end V after the short run, run again for ten times as long
          let long_stop = 10 * $stop
          set long_stop = $&long_stop
          tran 0.5u $long_stop
          let next = $reruns + 1
          set reruns = $&next
          let out = v({$flag})
          let last = length(out) - 1
          let out_end = out[last]
        end
        let out_start = out[0]
        let vref_start = v(xdut.vref)[0]
        if $flag_differs = 0
          let ref_start = v(xdut.xshdn.ref)[0]
        else
          let ref_start = v(xdut.xwarn.ref)[0]
        end
        echo step $flag $direction $celsius $supply $&out_start $&out_end $&vref_start $vref_settled $&ref_start $tap $vref_powerup $va_vb

        * Ending high is the hot side in both directions. The two ends must fall on
        * either side, or the trip lies outside the bracket and the search stops.
        let ended_high = out_end gt $supply / 2
        if $count = 0
          set low_high = $&ended_high
        end
        if $count = 1
          if ($low_high = 1) or (ended_high = 0)
            echo no trip between the bracket ends $low C and $high C
            set searching = 0
          end
        end
        if $count gt 1
          if ended_high gt 0
            set high = $celsius
          else
            set low = $celsius
          end
        end
        let next = $count + 1
        set count = $&next
        if $count = $transient_runs
          set searching = 0
        end
      end
    end
  end
  echo search $flag $direction $supply done: $transients transients plus $reruns reruns and $points operating points

end
end
end
.endc

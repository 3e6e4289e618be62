* BISECTION OF THE FLAG TRIPS IN TEMPERATURE
* The including deck sets .csparam supply_search: 0 for both flags in both
* directions at {vdd}, 1 for the rising shutdown trip at 1.62 V and at 1.98 V.

.param vsupply={vdd}
Vdd vdd 0 {vsupply}
.include benches/notis_dut.inc

* Each transient starts with both flags and their inverses held by .ic, so that
* each comparator starts in a known state on a known tap. REF is not held: with
* OUT and its inverse fixed, the operating point puts REF on the selected tap,
* and every step prints REF against the tap.
.param ic_flag=0 ic_inverse=1.8
.ic v(shdn)={ic_flag} v(xdut.xshdn.outb)={ic_inverse} v(warn)={ic_flag} v(xdut.xwarn.outb)={ic_inverse}

.save v(shdn) v(warn) v(vddi) v(xdut.vref) v(xdut.tsh) v(xdut.tsl) v(xdut.twh) v(xdut.twl)
.save v(xdut.xshdn.ref) v(xdut.xwarn.ref)
.csparam nominal_vdd={vdd}
.csparam transient_us=20

.control
set range_low = 40
set range_high = 150
set bisections = 11

if supply_search gt 0
  set flags = ( shdn )
  set directions = ( rise )
  set supplies = ( 1.62 1.98 )
else
  set flags = ( shdn warn )
  set directions = ( rise fall )
  let nominal = nominal_vdd
  set supplies = ( $&nominal )
end
let stop = transient_us * 1e-6
set stop = $&stop

foreach supply $supplies
foreach direction $directions

  * starting state of every step in this direction
  strcmp falling $direction "rise"
  if $falling = 0
    set start_level = 0
  else
    set start_level = $supply
  end
  let inverse = $supply - $start_level
  alterparam vsupply = $supply
  alterparam ic_flag = $start_level
  alterparam ic_inverse = $&inverse
  reset

  foreach flag $flags
    strcmp warning $flag "shdn"
    if $warning = 0
      set upper = tsh
      set lower = tsl
    else
      set upper = twh
      set lower = twl
    end
    if $falling = 0
      set tap_node = $upper
    else
      set tap_node = $lower
    end

    set low = $range_low
    set high = $range_high
    set count = 0
    while $count lt $bisections + 2

      * range ends first, then halves
      if $count = 0
        set celsius = $range_low
      else
        if $count = 1
          set celsius = $range_high
        else
          let middle = ($low + $high) / 2
          set celsius = $&middle
        end
      end

      * settled reference and tap at this temperature
      * An operating point started from a transient at another temperature can land
      * on a false solution of the kit's resistors, so an implausible one is found
      * again from the deck's guesses. The transient then starts from it.
      option temp = $celsius
      op
      let plausible = (v(xdut.vref) gt 0.9) and (v(xdut.vref) lt 1.4)
      if plausible = 0
        echo false operating point at $celsius C, VREF $&v(xdut.vref) V, found again
        reset
        option temp = $celsius
        op
      end
      let vref_settled = v(xdut.vref)
      let tap = v(xdut.{$tap_node})
      set vref_settled = $&vref_settled
      set tap = $&tap

      tran 0.1u $stop
      let out = v({$flag})
      let last = length(out) - 1
      let out_end = out[last]

      * a flag still between the rails is run once more, ten times longer
      if (out_end gt 0.1 * $supply) and (out_end lt 0.9 * $supply)
        echo flag at $&out_end V after the short run, run again for ten times as long
        let long_stop = 10 * $stop
        set long_stop = $&long_stop
        tran 0.5u $long_stop
        let out = v({$flag})
        let last = length(out) - 1
        let out_end = out[last]
      end
      let out_start = out[0]
      let vref_start = v(xdut.vref)[0]
      let ref_start = v(xdut.x{$flag}.ref)[0]
      echo step $flag $direction $celsius $supply $&out_start $&out_end $&vref_start $vref_settled $&ref_start $tap

      * ending high is the hot side in both directions
      let ended_high = out_end gt $supply / 2
      if $count gt 1
        if ended_high gt 0
          set high = $celsius
        else
          set low = $celsius
        end
      end
      let next = $count + 1
      set count = $&next
    end
    echo search $flag $direction $supply done

  end
end
end
.endc

* BISECTION OF THE FLAG TRIPS IN TEMPERATURE
* The including deck sets .csparam supply_search: 0 for both flags in both
* directions at {vdd}, 1 for the rising shutdown trip at 1.62 V and at 1.98 V.

.param vsupply={vdd}
Vdd vdd 0 {vsupply}
.include benches/notis_dut.inc

* Each transient starts with the flag, its inverse and the selected tap held
* by .ic, so that the comparator starts in a known state on a known tap.
.param ic_shdn=0 ic_shdn_b=1.8 ic_shdn_ref=0.6 ic_warn=0 ic_warn_b=1.8 ic_warn_ref=0.57
.ic v(shdn)={ic_shdn} v(xdut.xshdn.outb)={ic_shdn_b} v(xdut.xshdn.ref)={ic_shdn_ref}
.ic v(warn)={ic_warn} v(xdut.xwarn.outb)={ic_warn_b} v(xdut.xwarn.ref)={ic_warn_ref}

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
foreach flag $flags
foreach direction $directions

  * tap and starting state of this search
  strcmp warning $flag "shdn"
  strcmp falling $direction "rise"
  if $warning = 0
    set upper = tsh
    set lower = tsl
  else
    set upper = twh
    set lower = twl
  end
  if $falling = 0
    set tap_node = $upper
    set start_level = 0
  else
    set tap_node = $lower
    set start_level = $supply
  end
  alterparam vsupply = $supply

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

    * settled reference and taps without any held node
    * Each operating point starts afresh from the deck's guesses, because one started
    * from the previous transient can land on a false solution of the kit's resistors.
    reset
    option temp = $celsius
    op
    let vref_settled = v(xdut.vref)
    let tap = v(xdut.{$tap_node})
    set vref_settled = $&vref_settled
    set tap = $&tap
    let inverse = $supply - $start_level

    * both comparators start in this search's state
    alterparam ic_shdn = $start_level
    alterparam ic_warn = $start_level
    alterparam ic_shdn_b = $&inverse
    alterparam ic_warn_b = $&inverse
    if $falling = 0
      let shdn_tap = v(xdut.tsh)
      let warn_tap = v(xdut.twh)
    else
      let shdn_tap = v(xdut.tsl)
      let warn_tap = v(xdut.twl)
    end
    alterparam ic_shdn_ref = $&shdn_tap
    alterparam ic_warn_ref = $&warn_tap
    reset
    option temp = $celsius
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

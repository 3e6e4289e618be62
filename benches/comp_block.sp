NOTIS comparator block bench
.include circuits/notis_comp.spice

.param vdd=1.8
.param refh=0.610 refl=0.601 vin=0.605
.param vstep=0.605 out0=0 outb0=1.8 ref0=0.610

* SUPPLY AND BIAS
VSUPPLY supply 0 {vdd}
RSUPPLY supply vdd 10
VMETER vdd vdd_comp 0
XMBIAS biasp biasp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58 ; core mirror M1
IBIAS biasp 0 2.5u

* COMPARATOR
VIN in 0 dc {vin} pwl(0 {vin} 1u {vin} 1.01u {vstep})
VREFH refh 0 {refh}
VREFL refl 0 {refl}
XCOMP vdd_comp 0 in refh refl out biasp vdd_comp notis_comp

* FLAG LOAD
XLOADP flagb out vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; hd inv_1
XLOADN flagb out 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
CLOAD out 0 20f

* REPLICAS
* The cell is simulated from its extraction, which renumbers its devices, so the tail
* current and the pair's VDSAT are read from copies of XMTAIL, XMIN and XMREF in the
* bench. Their terminals follow the cell's labelled nets through unity-gain sources, so
* they load nothing, and they match the cell's devices at every corner without mismatch.
ECOPYBIAS copy_biasp 0 biasp 0 1
ECOPYTAIL copy_tail 0 xcomp.tail 0 1
ECOPYLEFT copy_left 0 xcomp.left 0 1
ECOPYSTAGE1 copy_stage1 0 xcomp.stage1 0 1
ECOPYIN copy_in 0 xcomp.in_filtered 0 1
ECOPYREF copy_ref 0 xcomp.ref_filtered 0 1
ECOPYVDD copy_vdd 0 vdd_comp 0 1
XREPTAIL copy_tail copy_biasp copy_vdd copy_vdd sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.73 as=0.73 pd=5.58 ps=5.58
XREPIN copy_left copy_in copy_tail copy_vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=6 ad=17.4 as=17.4 pd=120.58 ps=120.58
XREPREF copy_stage1 copy_ref copy_tail copy_vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=6 ad=17.4 as=17.4 pd=120.58 ps=120.58

.ic v(xcomp.state)={out0} v(xcomp.outb)={outb0} v(xcomp.ref)={ref0}

.control
set num_threads=1
save v(supply) v(vdd_comp) v(out) v(xcomp.tail) v(xcomp.ref) v(xcomp.left) v(xcomp.stage1) i(vmeter)
save @m.xreptail.msky130_fd_pr__pfet_01v8[id]
save @m.xrepin.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xrepref.msky130_fd_pr__pfet_01v8_lvt[vdsat]
op
let vsupply = v(supply)
let vhalf = vsupply / 2
set vsupply = "$&vsupply"
set vhalf = "$&vhalf"

* Every transient starts in a set state, with .ic on out, outb and ref as in the trip bench.
* A plain DC sweep can't be used for the trips: it jumps between the two states inside the
* hysteresis band. Each flag is measured at its own trip temperature and taps.
foreach temperature 105 80
  if $temperature = 105
    set flag = shdn
    set high = 0.610
    set low = 0.601
  else
    set flag = warn
    set high = 0.570
    set low = 0.561
  end
  alterparam refh = $high
  alterparam refl = $low
  set bracket_ok = 1

  * TRIPS BY BISECTION
  foreach leaving 0 1
    if $leaving = 0
      set tap = $high
      set out0 = 0
      set outb0 = $vsupply
      let stay = $high - 0.005
      let flip = $high + 0.005
    else
      set tap = $low
      set out0 = $vsupply
      set outb0 = 0
      let stay = $low + 0.005
      let flip = $low - 0.005
    end
    set stay = "$&stay"
    set flip = "$&flip"
    set step = 0
    repeat 14
      if $step = 0
        set vin = $stay
      else
        if $step = 1
          set vin = $flip
        else
          let mid = ($stay + $flip) / 2
          set vin = "$&mid"
        end
      end
      alterparam vin = $vin
      alterparam vstep = $vin
      alterparam out0 = $out0
      alterparam outb0 = $outb0
      alterparam ref0 = $tap
      reset
      option temp=$temperature
      tran 5n 4u
      let final = v(out)[length(v(out)) - 1]
      let flipped = abs(final - $out0) gt $vhalf
      set flipped = "$&flipped"
      echo "bisection $flag leaving $leaving step $step in $vin flipped $flipped"
      if $step = 0
        if $flipped = 1
          set bracket_ok = 0
        end
      else
        if $step = 1
          if $flipped = 0
            set bracket_ok = 0
          end
        else
          if $flipped = 1
            set flip = $vin
          else
            set stay = $vin
          end
        end
      end
      let next = $step + 1
      set step = "$&next"
    end
    let trip = ($stay + $flip) / 2
    if $leaving = 0
      set trip_rise = "$&trip"
    else
      set trip_fall = "$&trip"
    end
  end

  * TAIL AT THE TRIP
  let vin = $trip_rise - 0.0002
  alterparam vin = $&vin
  alterparam vstep = $&vin
  alterparam out0 = 0
  alterparam outb0 = $vsupply
  alterparam ref0 = $high
  reset
  option temp=$temperature
  tran 5n 1u
  let tail_vsd = v(vdd_comp)[0] - v(xcomp.tail)[0]
  let last = length(v(out)) - 1
  let tail_current = @m.xreptail.msky130_fd_pr__pfet_01v8[id] * 1e6
  set tail_vsd = "$&tail_vsd"

  * input pair margin: VSD - VDSAT of the worse device
  let margin_in = v(xcomp.tail)[last] - v(xcomp.left)[last] - abs(@m.xrepin.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin_ref = v(xcomp.tail)[last] - v(xcomp.stage1)[last] - abs(@m.xrepref.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let pair_margin = margin_in
  if margin_ref lt margin_in
    let pair_margin = margin_ref
  end
  set pair_margin = "$&pair_margin"
  set tail_current = "$&tail_current"

  * RESOLVE
  * Overdrive 0.1 mV past each trip, from a set state and from a step out of the band at 1 us.
  * The step passes the comparator's 13 us input filter, so it runs for 100 us.
  set resolve = 0
  set step_resolve = 0
  foreach leaving 0 1
    if $leaving = 0
      set tap = $high
      set out0 = 0
      set outb0 = $vsupply
      let past = $trip_rise + 0.0001
      let inside = $high - 0.002
    else
      set tap = $low
      set out0 = $vsupply
      set outb0 = 0
      let past = $trip_fall - 0.0001
      let inside = $low + 0.002
    end
    set past = "$&past"
    set inside = "$&inside"
    foreach start $past $inside
      alterparam vin = $start
      alterparam vstep = $past
      alterparam out0 = $out0
      alterparam outb0 = $outb0
      alterparam ref0 = $tap
      reset
      option temp=$temperature
      tran 20n 101u
      let crossed = abs(v(out) - $out0) gt $vhalf
      let crossing = vecmin(time + 1 - crossed)
      if $start = $past
        let delay = crossing * 1e9
        if delay gt $resolve
          set resolve = "$&delay"
        end
      else
        let delay = (crossing - 1e-6) * 1e6
        if delay gt $step_resolve
          set step_resolve = "$&delay"
        end
      end
    end
  end

  * HOLD INSIDE THE BAND
  * Each state is started 2 mV inside the band at both ends, and must keep its state.
  set state_losses = 0
  set idd = 0
  foreach out0 0 $vsupply
    foreach offset_into_band 0.002 0.007
      let vin_hold = $low + $offset_into_band
      set vin_hold = "$&vin_hold"
      if $out0 = 0
        set tap = $high
        set outb0 = $vsupply
      else
        set tap = $low
        set outb0 = 0
      end
      alterparam vin = $vin_hold
      alterparam vstep = $vin_hold
      alterparam out0 = $out0
      alterparam outb0 = $outb0
      alterparam ref0 = $tap
      reset
      option temp=$temperature
      tran 5n 10u
      let ref_start = v(xcomp.ref)[0]
      let lost = abs(v(out)[length(v(out)) - 1] - $out0) gt $vhalf
      let ref_wrong = abs(ref_start - $tap) gt 0.001
      let losses = $state_losses + lost + ref_wrong
      set state_losses = "$&losses"
      let idd = mean(i(vmeter)) * 1e6
      if idd gt $idd
        set idd = "$&idd"
      end
      echo "hold $flag: out $out0, in $vin_hold, lost $&lost, ref at start $&ref_start, supply $&idd uA"
    end
  end

  if $bracket_ok = 1
    let offset = ($trip_rise - $high) * 1e3
    let hyst = ($trip_rise - $trip_fall) * 1e3
    echo "offset_{$flag}_mv = $&offset"
    echo "hyst_{$flag}_mv = $&hyst"
  else
    echo "bisection bracket wrong for $flag, no trip figures"
  end
  echo "tail_vsd_{$flag}_v = $tail_vsd"
  echo "pair_margin_{$flag}_v = $pair_margin"
  echo "tail_{$flag}_ua = $tail_current"
  echo "resolve_{$flag}_ns = $resolve"
  echo "step_resolve_{$flag}_us = $step_resolve"
  echo "idd_{$flag}_ua = $idd"
  echo "state_losses_{$flag} = $state_losses"
end
.endc
.end

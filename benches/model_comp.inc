* COMPARATOR AT ITS OWN TAPS, FOR THE MODEL
* The including deck sets, for each CASE of shdn_rise, shdn_fall, warn_rise and
* warn_fall, .csparam temp_CASE, tap_CASE, bias_CASE and supply_CASE: the trip
* temperature, the tap that the comparator selects on that edge, and PG and the
* supply at that temperature from the core bench. Both tap inputs carry the one tap,
* so the comparator has no hysteresis and a DC sweep of IN finds its offset.
* Each case prints, between 'comp CASE begin' and 'comp CASE end', the input at the
* crossing, and writes the noise spectra at the first stage and referred to IN, in
* V/rtHz, to noise_CASE.data. A case whose sweeps do not cross once (from rail to
* rail in the first), or leave the rails, or whose point at the crossing has a node
* outside the rails or no first-stage gain in its noise analysis, at four temperatures
* 2 mC apart, prints 'unsettled CASE'.

.param supply_v=1.8 bias_v=0.6 tap_v=0.6 in_v=0.6
Vdd vdd 0 {supply_v}
Vbias biasp 0 {bias_v}
Vtap tap 0 {tap_v}
Vin in 0 dc {in_v} ac 1
xcomp vdd 0 in tap tap out biasp vdd notis_comp
xload_p out_n out vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; kit inverter load
xload_n out_n out 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
Cload out 0 20f

* RESISTOR UNITS
* Each unit alone, 10 mV across, for the resistances that the noise estimate adds by hand.
Vunit unit 0 0.01
Vfilter unit filter_end 0
Vcore_unit unit core_end 0
Vshort_unit unit short_end 0
xfilter filter_end 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=1225
xcore_unit core_end 0 0 sky130_fd_pr__res_xhigh_po w=5.73 l=60.9
xshort_unit short_end 0 0 sky130_fd_pr__res_xhigh_po w=1.41 l=6.0

.control
op
let filter_ohm = 0.01 / i(vfilter)
let core_unit_ohm = 0.01 / i(vcore_unit)
let short_unit_ohm = 0.01 / i(vshort_unit)
echo units begin
print filter_ohm core_unit_ohm short_unit_ohm
echo units end

foreach case shdn_rise shdn_fall warn_rise warn_fall
  * Vectors stay with the plot of their analysis, so values that cross analyses are variables.
  let value = temp_{$case}
  set celsius = $&value
  let value = tap_{$case}
  set tap = $&value
  let value = supply_{$case}
  set supply = $&value
  let value = bias_{$case}
  alterparam bias_v = $&value
  alterparam supply_v = $supply
  alterparam tap_v = $tap

  * SWEEPS ACROSS THE TAP
  * The first sweep, over 8 mV in 40 uV steps, finds the crossing from rail to rail.
  * The second, over 100 uV in 1 uV steps about it, places it, since the output swings
  * between the rails within one step of the first. Within a few uV of the crossing the
  * output may toggle between solutions, so the crossing is placed by the count of
  * points below mid-rail, once the changes are odd in number and lie within 40 uV
  * (0.024 C) of each other. A sweep with a node outside the rails has met a false
  * branch of the filter resistors' body (REF near -4e8 V at slow, 100 C), and the
  * case is moved by 2 mC and swept again. Newton can also leave a floating filter
  * chain on such a branch in the step where the output turns, so a retried sweep also
  * starts its grid 10 uV further on (warn_rise at fs met the branch at all four
  * temperatures on one grid).
  set target = $celsius
  set attempt = 0
  set found = 0
  while ($found lt 3) and ($attempt lt 4)
    let shifted = $target + 0.002 * $attempt
    set celsius = $&shifted
    let grid_start = $tap + 10e-6 * $attempt
    set centre = $&grid_start
    set half_span = 4e-3
    set resolution = 40e-6
    set found = 0
    set pass = 1
    while $pass lt 3
      alterparam in_v = $centre
      reset
      option temp = $celsius
      let low = $centre - $half_span
      let high = $centre + $half_span
      dc vin $&low $&high $resolution
      let top = $supply + 0.05
      let outside = 0
      foreach node out xcomp.tail xcomp.left xcomp.stage1 xcomp.stage2 xcomp.sharp1 xcomp.sharp2 xcomp.state xcomp.outb xcomp.ref xcomp.in_filtered xcomp.ref_filtered
        let outside = outside + (vecmax(v({$node})) gt top) + (vecmin(v({$node})) lt -0.05)
      end
      let half = $supply / 2
      let above = v(out) gt half
      let points = length(above)
      let below = points - mean(above) * points
      let changes = 0
      let first_change = 0
      let last_change = 0
      let k = 1
      while k lt points
        let change = above[k] ne above[k - 1]
        let changes = changes + change
        let first_change = first_change + (first_change = 0) * change * k
        let last_change = last_change + (k - last_change) * change
        let k = k + 1
      end
      let odd = changes - 2 * floor(changes / 2)
      let band = (last_change - first_change) * $resolution
      let rails = (v(out)[0] lt 0.1 * $supply) * (v(out)[points - 1] gt 0.9 * $supply) + ($pass gt 1)
      if (outside = 0) and (odd = 1) and (band le 40e-6) and (rails gt 0)
        let crossing = v(in)[0] + (below - 0.5) * $resolution
        set crossing = $&crossing
        set centre = $crossing
        set half_span = 50e-6
        set resolution = 1e-6
        set found = $pass
        let next = $pass + 1
        set pass = $&next
      else
        echo false sweep of $case at $celsius C, pass $pass: $&changes changes over $&band V, rails $&rails, $&outside nodes outside the rails
        set found = 0
        set pass = 3
      end
    end

    * POINT AT THE CROSSING
    if $found = 2
      alterparam in_v = $crossing
      reset
      option temp = $celsius
      op
      let top = $supply + 0.05
      let outside = 0
      foreach node out xcomp.tail xcomp.left xcomp.stage1 xcomp.stage2 xcomp.sharp1 xcomp.sharp2 xcomp.state xcomp.outb xcomp.ref xcomp.in_filtered xcomp.ref_filtered
        let outside = outside + (v({$node}) gt top) + (v({$node}) lt -0.05)
      end
      if outside = 0
        set found = 3
        let value = v(out)
        set out_value = $&value
        let value = v(xcomp.stage1)
        set stage1_value = $&value
      else
        echo false operating point of $case at $celsius C, $&outside nodes outside the rails
      end
    end

    * NOISE AT THE CROSSING
    * The noise analysis solves its own operating point, and a filter resistor's body can
    * land there on a branch that carries no small signal: the reference gate then follows
    * IN through the filter capacitor and the first stage sees no input (33 mV referred to
    * IN at fs). A first stage with less than unit gain from IN at 1 Hz is such a branch.
    if $found = 3
      noise v(xcomp.stage1) vin dec 10 1 100meg
      setplot previous
      let stage_gain = onoise_spectrum[0] / inoise_spectrum[0]
      if stage_gain lt 1
        echo false noise point of $case at $celsius C, first-stage gain $&stage_gain
        set found = 0
      end
    end
    let next = $attempt + 1
    set attempt = $&next
  end

  if $found = 3
    let temp_c = $celsius
    let tap_v = $tap
    let crossing_v = $crossing
    let out_v = $out_value
    let stage1_v = $stage1_value
    echo comp $case begin
    print temp_c tap_v crossing_v out_v stage1_v
    echo comp $case end
    wrdata noise_{$case}.data onoise_spectrum inoise_spectrum
  else
    echo unsettled $case after four tries
  end
end
.endc

NOTIS bandgap core block bench
.include circuits/notis_bgr.spice
.include circuits/notis_opamp.spice
.include circuits/notis_startup.spice
.include circuits/notis_ladder.spice

* SUPPLY
* DC serves the operating points and the PWL serves the power-up run, which starts with uic.
VSUP vsup 0 DC {vdd} PWL(0 0 10u 1.62)
RSUP vsup vdd 10
VCORE vdd vdd_core 0 ; current sense
VSTART vdd vdd_start 0 ; current sense

* CORE LOOP
XCORE vdd_core 0 pg va vb vref vptat ibop notis_bgr
XAMP vdd 0 vb va pg ibop notis_opamp
XSTART vdd_start 0 pg vref ibop valid notis_startup
XLADDER vdd 0 vref 0 0 0 0 tsh tsl twh twl notis_ladder

* The xhigh_po body can settle on a false operating point of thousands of volts at 125 C without these.
.nodeset v(vref)=1.1 v(pg)=0.6 v(va)=0.65 v(vb)=0.65 v(vptat)=0.5

* Under uic the nodesets would otherwise become the power-up's starting values.
.ic v(vref)=0 v(pg)=0 v(va)=0 v(vb)=0 v(vptat)=0

.control
let vnominal = @vsup[dc]
set vnominal = $&vnominal

* POWER-UP AT THE CORNER TEMPERATURE
* The settled VREF is an operating point judged against the end of a power-up, which
* cannot land on the false branches of the resistors' bodies.
alter vsup dc = 1.62
tran 100n 60u uic
let vpowerup = v(vref)[length(v(vref)) - 1]
set vpowerup = $&vpowerup
op
let good = abs(v(vref) - $vpowerup) lt 0.02 * $vpowerup
if good gt 0
  let vsettled = v(vref)
  set vsettled = $&vsettled
  echo settled VREF at 1.62 V is $vsettled V
  tran 100n 60u uic
  let outside = abs(v(vref) - $vsettled) gt 0.01 * $vsettled
  let tlast = vecmax(time * outside)
  let startup_us = tlast * 1e6
  let vpeak = vecmax(v(vref))
  echo VREF peak during power-up $&vpeak V
  print startup_us
else
  echo false operating point at 1.62 V: VREF $&v(vref) V against $vpowerup V after a power-up
end
alter vsup dc = $vnominal

* TEMPERATURE SWEEP
* Each operating point is judged against a power-up at the same temperature, and
* moved by 2 mC and run again up to four times.
set vreflist = ( )
set vptatlist = ( )
set settled_all = 1
foreach t -40 27 80 105 125
  option temp=$t
  tran 100n 60u uic
  let vpowerup = v(vref)[length(v(vref)) - 1]
  set vpowerup = $&vpowerup
  set attempt = 0
  set good = 0
  while ($good = 0) and ($attempt lt 4)
    let shifted = $t + 0.002 * $attempt
    set celsius = $&shifted
    option temp=$celsius
    op
    let top = $vnominal + 0.05
    let outside = 0
    foreach node vref vptat pg ibop va vb xcore.e2 xcore.e3 tsh tsl twh twl
      let outside = outside + (v({$node}) gt top) + (v({$node}) lt -0.05)
    end
    let dvab = v(va) - v(vb)
    let plausible = (abs(v(vref) - $vpowerup) lt 0.02 * $vpowerup) * (abs(dvab) lt 1e-3) * (outside = 0)
    if plausible gt 0
      set good = 1
    else
      let vref_false = v(vref)
      echo false operating point at $celsius C, VREF $&vref_false V, VA - VB $&dvab V, $&outside nodes outside the rails
    end
    let next = $attempt + 1
    set attempt = $&next
  end
  if $good = 0
    echo unsettled at $t C after four tries
    set settled_all = 0
  end
  let icore = @m.xcore.xm1.msky130_fd_pr__pfet_01v8[id]
  let iq3 = @q.xcore.xq3.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]
  let istart = i(vstart)
  let ibgr = i(vcore)
  echo at $celsius C, VREF $&v(vref) V, VPTAT $&v(vptat) V, VA-VB $&dvab V, PG $&v(pg) V
  echo at $celsius C, core branch $&icore A, Q3 $&iq3 A, start-up $&istart A, bgr supply $&ibgr A
  set vreflist = ( $vreflist "$&v(vref)" )
  set vptatlist = ( $vptatlist "$&v(vptat)" )
  if $t = 27
    set vref27 = "$&v(vref)"
    set icore27 = "$&icore"
  end
end

* FIGURES
* No figure is printed from a sweep with a point that failed its guard.
if $settled_all = 1
  let vrefs = vector(5)
  let vptats = vector(5)
  let index = 0
  foreach v $vreflist
    let vrefs[index] = $v
    let index = index + 1
  end
  let index = 0
  foreach v $vptatlist
    let vptats[index] = $v
    let index = index + 1
  end
  let vref_27_v = $vref27
  let core_current_27_ua = $icore27 * 1e6
  let vref_span_mv = (vecmax(vrefs) - vecmin(vrefs)) * 1e3
  let vptat_slope_mv_c = (vptats[4] - vptats[0]) / 165 * 1e3
  print vref_27_v core_current_27_ua vptat_slope_mv_c vref_span_mv
end
.endc
.end

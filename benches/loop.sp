NOTIS bandgap loop gain at PG by Tian's method
.param supply_start={vdd}
Vdd vdd 0 dc {vdd} pwl(0 {supply_start} 10u {vdd})
Rsupply vdd vddi 10

* The macro as in circuits/notis.spice, with the loop opened between the
* op-amp output (pgo) and PG by a zero-valued series voltage probe and a
* zero-valued shunt current probe. Keep it in step with the top cell.
xbgr vddi 0 pg va vb vref vptat ibop notis_bgr
xopamp vddi 0 vb va pgo ibop notis_opamp
xstart vddi 0 pg vref ibop valid notis_startup
xladder vddi 0 vref 0 0 0 0 tsh tsl twh twl notis_ladder
xshdn vddi 0 vptat tsh tsl shdn pg valid notis_comp
xwarn vddi 0 vptat twh twl warn pg valid notis_comp
Cw_pg pg 0 100f
Cw_vptat vptat 0 60f
Cw_vref vref 0 40f
Cw_va va 0 20f
Cw_vb vb 0 20f
Cw_ibop ibop 0 20f
Cw_tsh tsh 0 20f
Cw_tsl tsl 0 20f
Cw_twh twh 0 20f
Cw_twl twl 0 20f
Cw_valid valid 0 40f

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
Vload vload 0 {vdd}
xload_warn warn 0 0 vload vload warn_n sky130_fd_sc_hd__inv_1
xload_shdn shdn 0 0 vload vload shdn_n sky130_fd_sc_hd__inv_1
Cload_warn warn 0 20f
Cload_shdn shdn 0 20f

* Starting guesses, as in benches/notis_dut.inc, against the kit resistors' false
* operating points.
.nodeset v(pg)=0.6 v(pgo)=0.6 v(vref)=1.12 v(va)=0.68 v(vb)=0.68 v(vptat)=0.5
.nodeset v(ibop)=0.58 v(xbgr.e2)=0.51 v(xbgr.e3)=0.57
.nodeset v(tsh)=0.62 v(tsl)=0.61 v(twh)=0.58 v(twl)=0.57
.nodeset v(xladder.fine20)=0.64 v(xladder.base_fine)=0.55
.nodeset v(xopamp.first)=0.55 v(xopamp.mirror)=0.56 v(xopamp.pbias)=1.49 v(xopamp.tail)=1.04

* PROBES
.param probe_v=1 probe_i=0 step_a=0
Vprobe pg pgo dc 0 ac {probe_v}
Iprobe 0 pg dc 0 ac {probe_i} pulse(0 {step_a} 20u 10n 10n 1 2)

Btemp die_temp 0 v=temper
.save v(pg) i(vprobe) v(vref) v(die_temp) v(va) v(vb) v(vptat) v(ibop) v(tsh) v(tsl) v(twh) v(twl)
.save v(xbgr.e2) v(xbgr.e3) v(xladder.fine20) v(xladder.base_fine)
.save v(xopamp.first) v(xopamp.mirror) v(xopamp.pbias) v(xopamp.tail)
.csparam nominal_vdd={vdd}

.control
* REFERENCE FROM A POWER-UP
alterparam supply_start = 0
reset
tran 0.2u 150u
let vref_powerup = v(vref)[length(time) - 1]
set vref_powerup = $&vref_powerup
let corner_temp = v(die_temp)[0]
set corner_temp = $&corner_temp
let supply = nominal_vdd
alterparam supply_start = $&supply
reset

* OPERATING POINT
* Judged against the power-up's VREF, and moved by a few millidegrees where Newton
* lands on a false branch.
set attempt = 0
set plausible = 0
while ($plausible = 0) and ($attempt lt 4)
  let shifted = $corner_temp + 0.002 * $attempt
  set celsius = $&shifted
  option temp = $celsius
  op
  let top = nominal_vdd + 0.05
  let outside = 0
  foreach node vref vptat pg ibop va vb xbgr.e2 xbgr.e3 tsh tsl twh twl xladder.fine20 xladder.base_fine xopamp.first xopamp.mirror xopamp.pbias xopamp.tail
    let outside = outside + (v({$node}) gt top) + (v({$node}) lt -0.05)
  end
  let va_vb = v(va) - v(vb)
  let good = (abs(v(vref) - $vref_powerup) lt 0.02 * $vref_powerup) * (abs(va_vb) lt 1e-3) * (outside = 0)
  set plausible = $&good
  if $plausible = 0
    echo false operating point at $celsius C, VREF $&v(vref) V, VA - VB $&va_vb V, $&outside nodes outside the rails
  end
  let next = $attempt + 1
  set attempt = $&next
end
let vref_op = v(vref)
echo operating point at $celsius C, VREF $&vref_op V, power-up reference $vref_powerup V
if $plausible = 0
  echo no plausible operating point after four tries, so the margin cannot be read
end

* voltage injection, then current injection
ac dec 20 10 100meg
set voltage_run = $curplot
alterparam probe_v = 0
alterparam probe_i = 1
reset
option temp = $celsius
ac dec 20 10 100meg
set current_run = $curplot

let i1 = {$voltage_run}.i(vprobe)
let v1 = {$voltage_run}.v(pg)
let i2 = {$current_run}.i(vprobe)
let v2 = {$current_run}.v(pg)
let loop_gain = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let loop_db = db(loop_gain)
let loop_phase = 180 * cph(loop_gain) / pi

* waveforms for the datasheet
set wr_singlescale
set wr_vecnames
wrdata loop_gain.data loop_db loop_phase

let dc_gain = real(loop_gain[0])
echo loop gain at 10 Hz $&dc_gain

* a loop that starts with negative gain is positive feedback
if (dc_gain lt 1) or ($plausible = 0)
  echo positive feedback, no loop gain at low frequency or no operating point
  let margin = 0
else
  meas ac crossover_hz when loop_db=0 fall=1
  meas ac crossover_phase find loop_phase at=crossover_hz
  let margin = 180 + crossover_phase
  echo crossover $&crossover_hz Hz
end
echo phase_margin_deg = $&margin

* current step on PG, the cross-check on the margin
alterparam probe_v = 0
alterparam probe_i = 0
alterparam step_a = 20n
reset
option temp = $celsius
tran 0.05u 80u
meas tran vref_before find v(vref) at=19u
meas tran vref_after find v(vref) at=80u
meas tran vref_peak max v(vref) from=20u to=80u
meas tran vref_dip min v(vref) from=20u to=80u
let rise = vref_peak - vref_before
let fall = vref_before - vref_dip
let settled_shift = vref_after - vref_before
echo 20 nA step on PG: reference peaks $&rise V above and $&fall V below, settles $&settled_shift V away
.endc
.end

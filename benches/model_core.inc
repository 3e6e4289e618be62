* BANDGAP CORE WITH THE LADDER, FOR THE MODEL
* The including deck sets .csparam temp_first, temp_step and temp_count. Each
* temperature prints one record of the core's nodes, after an operating point that
* is judged against a power-up transient at the same temperature, as 'NAME = VALUE'
* lines between 'core begin' and 'core end' (print keeps ten digits, echo six).
* A temperature with no plausible operating point prints 'unsettled TEMP'.

.param vsupply={vdd} supply_start={vdd}
Vdd vdd 0 dc {vsupply} pwl(0 {supply_start} 10u {vsupply})
Rsupply vdd vddi 10

* CORE LOOP AND LADDER AT CODE 0000
xbgr vddi 0 pg va vb vref vptat ibop notis_bgr
xopamp vddi 0 vb va pg ibop notis_opamp
xstart vddi 0 pg vref ibop valid notis_startup
xladder vddi 0 vref 0 0 0 0 tsh tsl twh twl notis_ladder

* Guesses near the typical corner at 27 C, as in the whole circuit's benches.
.nodeset v(pg)=0.6 v(vref)=1.12 v(va)=0.68 v(vb)=0.68 v(vptat)=0.5 v(ibop)=0.58
.nodeset v(xbgr.e2)=0.51 v(xbgr.e3)=0.57
.nodeset v(tsh)=0.62 v(tsl)=0.61 v(twh)=0.58 v(twl)=0.57
.nodeset v(xladder.fine20)=0.64 v(xladder.base_fine)=0.55
.nodeset v(xopamp.first)=0.55 v(xopamp.mirror)=0.56 v(xopamp.pbias)=1.49 v(xopamp.tail)=1.04

* The power-up starts every core node at zero with the supply.
.ic v(vref)=0 v(pg)=0 v(va)=0 v(vb)=0 v(vptat)=0 v(ibop)=0 v(xbgr.e2)=0 v(xbgr.e3)=0
.ic v(xladder.fine20)=0 v(xladder.base_fine)=0 v(xopamp.first)=0 v(xopamp.mirror)=0
.ic v(xopamp.pbias)=0 v(xopamp.tail)=0

.save v(vref) v(va) v(vb) v(vptat) v(pg) v(ibop) v(vddi) v(tsh) v(tsl) v(twh) v(twl)
.save v(xbgr.e2) v(xbgr.e3) v(xbgr.ibop_mid) v(xladder.fine20) v(xladder.base_fine)
.save v(xopamp.first) v(xopamp.mirror) v(xopamp.pbias) v(xopamp.tail) v(xopamp.zero)
.csparam supply={vdd}

.control
let index = 0
while index lt temp_count
  let celsius = temp_first + index * temp_step
  set celsius = $&celsius

  * REFERENCE FROM A POWER-UP
  alterparam supply_start = 0
  reset
  option temp = $celsius
  tran 0.5u 100u
  let vref_powerup = v(vref)[length(v(vref)) - 1]
  set vref_powerup = $&vref_powerup
  alterparam supply_start = $&supply
  reset

  * GUARDED OPERATING POINT
  * A point off the power-up's VREF, off balance or outside the rails is a false
  * branch of the kit's resistor body, and is moved by 2 mC and solved again.
  set target = $celsius
  set attempt = 0
  set good = 0
  while ($good = 0) and ($attempt lt 4)
    let shifted = $target + 0.002 * $attempt
    set celsius = $&shifted
    option temp = $celsius
    op
    let top = supply + 0.05
    let outside = 0
    foreach node vref va vb vptat pg ibop tsh tsl twh twl xbgr.e2 xbgr.e3 xbgr.ibop_mid xladder.fine20 xladder.base_fine xopamp.first xopamp.mirror xopamp.pbias xopamp.tail xopamp.zero
      let outside = outside + (v({$node}) gt top) + (v({$node}) lt -0.05)
    end
    let balance = v(va) - v(vb)
    let plausible = (abs(v(vref) - $vref_powerup) lt 0.02 * $vref_powerup) * (abs(balance) lt 1e-3) * (outside = 0)
    if plausible gt 0
      set good = 1
    else
      echo false operating point at $celsius C: VREF $&v(vref) V against $vref_powerup V, VA - VB $&balance V, $&outside nodes outside the rails
    end
    let next = $attempt + 1
    set attempt = $&next
  end

  if $good = 1
    let temp_c = $celsius
    let vdd_v = v(vddi)
    let va_v = v(va)
    let vb_v = v(vb)
    let vref_v = v(vref)
    let vptat_v = v(vptat)
    let e2_v = v(xbgr.e2)
    let e3_v = v(xbgr.e3)
    let pg_v = v(pg)
    let tsh_v = v(tsh)
    let tsl_v = v(tsl)
    let twh_v = v(twh)
    let twl_v = v(twl)
    let vref_powerup_v = $vref_powerup
    echo core begin
    print temp_c vdd_v va_v vb_v vref_v vptat_v e2_v e3_v pg_v tsh_v tsl_v twh_v twl_v vref_powerup_v
    echo core end
  else
    echo unsettled $target after four tries
  end
  let index = index + 1
end
.endc

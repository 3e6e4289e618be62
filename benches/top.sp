NOTIS whole circuit: power-up cold and hot, and a state-started run
.param supply_start=0
Vdd vdd 0 dc {vdd} pwl(0 {supply_start} 10u {vdd})
.include benches/notis_dut.inc

* Held only in the state-started run, where both flags start wrong.
* Zero everywhere matches a supply that starts at zero.
.param ic_shdn=0 ic_shdn_b=0 ic_shdn_ref=0 ic_warn=0 ic_warn_b=0 ic_warn_ref=0
.ic v(shdn)={ic_shdn} v(xdut.xshdn.outb)={ic_shdn_b} v(xdut.xshdn.ref)={ic_shdn_ref}
.ic v(warn)={ic_warn} v(xdut.xwarn.outb)={ic_warn_b} v(xdut.xwarn.ref)={ic_warn_ref}

.save v(shdn) v(warn) v(xdut.vref) v(xdut.tsl) v(xdut.twh)
.csparam nominal_vdd={vdd}

.control
let vdd = nominal_vdd
set vdd = $&vdd
let all_right = 1

* POWER-UP COLD AND HOT
foreach celsius -40 125
  option temp = $celsius
  tran 0.05u 150u
  let last = length(time) - 1
  let shdn_end = v(shdn)[last]
  let warn_end = v(warn)[last]
  if $celsius gt 0
    let right = (shdn_end gt 0.9 * vdd) * (warn_end gt 0.9 * vdd)
  else
    let right = (shdn_end lt 0.1 * vdd) * (warn_end lt 0.1 * vdd)
  end
  echo power-up at $celsius C: SHDN $&shdn_end V, WARN $&warn_end V, right $&right
  let all_right = all_right * right
end

* STATE-STARTED AT 92.5 C, BOTH FLAGS WRONG
set celsius = 92.5
alterparam supply_start = $vdd
reset
option temp = $celsius
op
let tsl = v(xdut.tsl)
let twh = v(xdut.twh)
alterparam ic_shdn = $vdd
alterparam ic_shdn_b = 0
alterparam ic_shdn_ref = $&tsl
alterparam ic_warn = 0
alterparam ic_warn_b = $vdd
alterparam ic_warn_ref = $&twh
reset
option temp = $celsius
tran 0.05u 50u
let last = length(time) - 1
let shdn_start = v(shdn)[0]
let warn_start = v(warn)[0]
let shdn_end = v(shdn)[last]
let warn_end = v(warn)[last]
let right = (shdn_start gt 0.9 * vdd) * (warn_start lt 0.1 * vdd) * (shdn_end lt 0.1 * vdd) * (warn_end gt 0.9 * vdd)
echo started at $celsius C with SHDN $&shdn_start V and WARN $&warn_start V: ends SHDN $&shdn_end V, WARN $&warn_end V, right $&right
let all_right = all_right * right

echo function_ok = $&all_right
.endc
.end

NOTIS supply current after settling
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
.include benches/notis_dut.inc
.save v(vddi) i(vdd) v(xdut.vref) v(xdut.va) v(xdut.vb) v(xdut.pg) v(xdut.vptat)
.save v(xdut.xopamp.first) v(xdut.xopamp.mirror) v(xdut.xopamp.pbias) v(xdut.xopamp.tail)
.csparam nominal_vdd={vdd}

.control
* current from a transient, never from an operating point
tran 0.05u 200u
meas tran supply_avg avg i(vdd) from=150u to=200u
meas tran vref_end find v(xdut.vref) at=200u
meas tran balance find v(xdut.va) at=200u
meas tran vb_end find v(xdut.vb) at=200u
let idd_ua = -supply_avg * 1e6
let balance = abs(balance - vb_end)

* settled state: loop balanced and every watched node inside the rails
let last = length(time) - 1
let top = nominal_vdd + 0.05
let outside = (v(xdut.vref)[last] gt top) + (v(xdut.pg)[last] gt top) + (v(xdut.vptat)[last] gt top)
let outside = outside + (v(xdut.xopamp.first)[last] gt top) + (v(xdut.xopamp.mirror)[last] gt top)
let outside = outside + (v(xdut.xopamp.pbias)[last] gt top) + (v(xdut.xopamp.tail)[last] gt top)
let outside = outside + (v(xdut.vref)[last] lt -0.05) + (v(xdut.pg)[last] lt -0.05) + (v(xdut.vptat)[last] lt -0.05)
echo reference at the end $&vref_end V, VA - VB $&balance V, $&outside nodes outside the rails
if (balance lt 1e-3) and (outside = 0)
  echo idd_ua = $&idd_ua
else
  echo the core did not settle, so the current is not judged
end
.endc
.end

NOTIS supply current after settling
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
.include benches/notis_dut.inc
.save v(vddi) i(vdd) v(xdut.vref)

.control
* current from a transient, never from an operating point
tran 0.05u 200u
meas tran supply_avg avg i(vdd) from=150u to=200u
meas tran vref_end find v(xdut.vref) at=200u
let idd_ua = -supply_avg * 1e6
echo reference at the end $&vref_end V
echo idd_ua = $&idd_ua
.endc
.end

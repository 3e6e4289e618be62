* SUPPLY DIP WITH THE DIE HOT
* The including deck sets .csparam dip_celsius and dip_volts. The supply ramps up as
* in the power-up runs, and at 150 us dips to dip_volts for 20 us with 1 us edges.
* VALID must be high from 90 us, so that the logic's settling count has run out
* before the dip and a flag read low could clear its filter.
.save v(vdd)
.control
let vdd = nominal_vdd
set vdd = $&vdd
let low = dip_volts
set low = $&low
let celsius = dip_celsius
set celsius = $&celsius
option temp = $celsius

* The dip is written into the supply source of top.inc before the one analysis,
* because d_cosim allows no second one.
alter @vdd[pwl] = [ 0 0 10u $vdd 150u $vdd 151u $low 171u $low 172u $vdd ]
tran 0.1u 250u

let last = length(time) - 1
meas tran supply_lowest min v(vdd) from=100u to=250u
meas tran valid_before min v(valid) from=90u to=150u
meas tran valid_dip max v(valid) from=152u to=170u
meas tran shdn_lowest min v(shdn) from=150u to=250u
meas tran driver_off_lowest min v(driver_off) from=10n to=250u
meas tran power_down_lowest min v(power_down) from=10n to=250u
let shdn_end = v(shdn)[last]
let valid_end = v(valid)[last]
echo dip at $celsius C: supply lowest $&supply_lowest V, VALID $&valid_before V lowest before, $&valid_dip V highest in the dip, $&valid_end V at the end
echo dip at $celsius C: SHDN lowest $&shdn_lowest V, $&shdn_end V at the end, DRIVER_OFF lowest $&driver_off_lowest V, POWER_DOWN lowest $&power_down_lowest V

* RECORDS
echo dip supply_lowest $&supply_lowest
echo dip valid_before $&valid_before
echo dip valid_end $&valid_end
echo dip shdn_end $&shdn_end
echo dip driver_off_lowest $&driver_off_lowest
echo dip power_down_lowest $&power_down_lowest
.endc

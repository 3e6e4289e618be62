* POWER-UP AT ONE TEMPERATURE
* The including deck sets .csparam powerup_celsius. VALID must end high. Cold, every
* other output must end low, and the logic must hold both outputs asserted through
* the first 50 us after reset. Hot, every output must end high and DRIVER_OFF must
* never drop.
.control
let vdd = nominal_vdd
set vdd = $&vdd
let celsius = powerup_celsius
set celsius = $&celsius
option temp = $celsius
tran 0.1u 150u

let last = length(time) - 1
let shdn_end = v(shdn)[last]
let warn_end = v(warn)[last]
let valid_end = v(valid)[last]
let balance = abs(v(xdut.va)[last] - v(xdut.vb)[last])
let vref_end = v(xdut.vref)[last]
let power_down_end = v(power_down)[last]
let driver_off_end = v(driver_off)[last]
meas tran power_down_lowest min v(power_down) from=10n to=150u
meas tran driver_off_lowest min v(driver_off) from=10n to=150u
meas tran power_down_held find v(power_down) at=45u
meas tran driver_off_held find v(driver_off) at=45u
if $celsius gt 0
  let flags_right = (shdn_end gt 0.9 * vdd) * (warn_end gt 0.9 * vdd) * (valid_end gt 0.9 * vdd)
  let logic_right = (power_down_lowest gt 0.9 * vdd) * (driver_off_lowest gt 0.9 * vdd)
else
  let flags_right = (shdn_end lt 0.1 * vdd) * (warn_end lt 0.1 * vdd) * (valid_end gt 0.9 * vdd)
  let logic_right = (power_down_held gt 0.9 * vdd) * (driver_off_held gt 0.9 * vdd) * (power_down_end lt 0.1 * vdd) * (driver_off_end lt 0.1 * vdd)
end
let right = flags_right * logic_right * (balance lt 1e-3)
echo power-up at $celsius C: SHDN $&shdn_end V, WARN $&warn_end V, VALID $&valid_end V, VA - VB $&balance V
echo power-up at $celsius C: POWER_DOWN $&power_down_held V at 45 us, $&power_down_end V at the end, lowest $&power_down_lowest V
echo power-up at $celsius C: DRIVER_OFF $&driver_off_held V at 45 us, $&driver_off_end V at the end, lowest $&driver_off_lowest V
echo reference $&vref_end
echo result $&right
.endc

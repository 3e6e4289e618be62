NOTIS threshold ladder taps
.include circuits/notis_ladder.spice

VREF vref 0 1.107
VSUPPLY vdd 0 {vdd}
XLADDER vdd 0 vref 0 0 0 0 tsh tsl twh twl notis_ladder

.control
set num_threads=1
op
let ladder_mohm = 1.107 / -i(vref) / 1e6
let tsh_v = v(tsh)
let tsl_v = v(tsl)
let twh_v = v(twh)
let twl_v = v(twl)
let shdn_step_mv = (v(tsh) - v(tsl)) * 1e3
let warn_step_mv = (v(twh) - v(twl)) * 1e3
print ladder_mohm tsh_v tsl_v twh_v twl_v shdn_step_mv warn_step_mv
.endc
.end

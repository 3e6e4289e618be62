* CONTROL LOGIC BESIDE THE MACRO
* notis_ctrl runs in Icarus through d_cosim. The including deck names the compiled
* model (.model notis_ctrl_logic d_cosim ...), because its path is the run's own.
* Clock and reset come from the host through 1 kOhm and 10 fF of routing, with
* 10 ns edges. Reset is held from the start of the supply ramp for 1 us.
.param reset_release=1u
Vclock clock_source 0 pulse(0 {vdd} 0.5u 10n 10n 490n 1u)
Rclock clock_source clock 1k
Cclock clock 0 10f
Vreset reset_source 0 pwl(0 0 {reset_release} 0 {reset_release + 10n} {vdd})
Rreset reset_source reset_n 1k
Creset reset_n 0 10f

* One threshold at half the supply, so that a flag or VALID on its way between the
* rails reads as 0 or 1 as a real input would, and never as unknown.
abridge_in [valid shdn warn reset_n clock] [valid_d shdn_d warn_d reset_d clock_d] logic_in
actrl [valid_d shdn_d warn_d reset_d clock_d] [driver_off_d power_down_d] notis_ctrl_logic
abridge_out [driver_off_d power_down_d] [driver_off power_down] logic_out
.model logic_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2})
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
Cload_power_down power_down 0 20f
Cload_driver_off driver_off 0 20f
.save v(power_down) v(driver_off) v(clock) v(reset_n) v(valid)

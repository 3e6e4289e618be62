* NOTIS MACRO, SUPPLY IMPEDANCE AND FLAG LOADS
.include circuits/notis.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

xdut vddi 0 warn shdn valid trim0 trim1 trim2 trim3 notis
Rsupply vdd vddi 10

* TRIM PINS
* Static pins from the host's registers, each through 1 kOhm, high at the supply.
* The untrimmed code is 0000. A bench may write another code (new0..new3) in one
* write with 100 ns edges between write_start and write_end, or alter the level
* sources' PWL for a sequence of writes.
.param code0=0 code1=0 code2=0 code3=0 new0={code0} new1={code1} new2={code2} new3={code3}
.param write_start=1 write_end=2
Vcode0 level0 0 pwl(0 {code0} {write_start} {code0} {write_start + 100n} {new0} {write_end} {new0} {write_end + 100n} {code0})
Vcode1 level1 0 pwl(0 {code1} {write_start} {code1} {write_start + 100n} {new1} {write_end} {new1} {write_end + 100n} {code1})
Vcode2 level2 0 pwl(0 {code2} {write_start} {code2} {write_start + 100n} {new2} {write_end} {new2} {write_end + 100n} {code2})
Vcode3 level3 0 pwl(0 {code3} {write_start} {code3} {write_start + 100n} {new3} {write_end} {new3} {write_end + 100n} {code3})
Btrim0 trim0_drive 0 v = v(vdd) * v(level0)
Btrim1 trim1_drive 0 v = v(vdd) * v(level1)
Btrim2 trim2_drive 0 v = v(vdd) * v(level2)
Btrim3 trim3_drive 0 v = v(vdd) * v(level3)
Rtrim0 trim0_drive trim0 1k
Rtrim1 trim1_drive trim1 1k
Rtrim2 trim2_drive trim2 1k
Rtrim3 trim3_drive trim3 1k

* Each flag and VALID drives a kit inverter and 20 fF of routing. The inverters have
* a supply of their own so that the macro's current is read alone.
Vload vload 0 {vdd}
xload_warn warn 0 0 vload vload warn_n sky130_fd_sc_hd__inv_1
xload_shdn shdn 0 0 vload vload shdn_n sky130_fd_sc_hd__inv_1
Cload_warn warn 0 20f
Cload_shdn shdn 0 20f
xload_valid valid 0 0 vload vload valid_n sky130_fd_sc_hd__inv_1
Cload_valid valid 0 20f

* The kit's res_xhigh_po lets the solver settle on a false operating point (VREF
* thousands of volts below ground) or overflow. These starting guesses, near the
* typical corner at 27 C, bring Newton straight to the real one.
.nodeset v(xdut.pg)=0.6 v(xdut.vref)=1.12 v(xdut.va)=0.68 v(xdut.vb)=0.68 v(xdut.vptat)=0.5
.nodeset v(xdut.ibop)=0.58 v(xdut.xbgr.e2)=0.51 v(xdut.xbgr.e3)=0.57
.nodeset v(xdut.tsh)=0.62 v(xdut.tsl)=0.61 v(xdut.twh)=0.58 v(xdut.twl)=0.57
.nodeset v(xdut.xladder.fine20)=0.64 v(xdut.xladder.base_fine)=0.55
.nodeset v(xdut.xopamp.first)=0.55 v(xdut.xopamp.mirror)=0.56 v(xdut.xopamp.pbias)=1.49 v(xdut.xopamp.tail)=1.04

* PINNED CORE
* A transient started from a guarded operating point holds the core's nodes at that
* point, because the transient's own operating point, with the flags held by .ic,
* can land on another false branch. Zero matches a supply that starts at zero.
.param pin_vref=0 pin_pg=0 pin_va=0 pin_vb=0 pin_vptat=0 pin_ibop=0 pin_e2=0 pin_e3=0 pin_fine20=0 pin_base_fine=0 pin_first=0 pin_mirror=0 pin_pbias=0 pin_tail=0
.ic v(xdut.vref)={pin_vref} v(xdut.pg)={pin_pg} v(xdut.va)={pin_va} v(xdut.vb)={pin_vb}
.ic v(xdut.vptat)={pin_vptat} v(xdut.ibop)={pin_ibop} v(xdut.xbgr.e2)={pin_e2} v(xdut.xbgr.e3)={pin_e3}
.ic v(xdut.xladder.fine20)={pin_fine20} v(xdut.xladder.base_fine)={pin_base_fine} v(xdut.xopamp.first)={pin_first} v(xdut.xopamp.mirror)={pin_mirror}
.ic v(xdut.xopamp.pbias)={pin_pbias} v(xdut.xopamp.tail)={pin_tail}

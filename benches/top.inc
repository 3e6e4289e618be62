.param supply_start=0
Vdd vdd 0 dc {vdd} pwl(0 {supply_start} 10u {vdd})
.include benches/notis_dut.inc

* Held only in the state-started run, where both flags start wrong.
* Zero everywhere matches a supply that starts at zero.
.param ic_shdn=0 ic_shdn_b=0 ic_shdn_ref=0 ic_warn=0 ic_warn_b=0 ic_warn_ref=0
.ic v(xdut.xshdn.state)={ic_shdn} v(xdut.xshdn.outb)={ic_shdn_b} v(xdut.xshdn.ref)={ic_shdn_ref}
.ic v(xdut.xwarn.state)={ic_warn} v(xdut.xwarn.outb)={ic_warn_b} v(xdut.xwarn.ref)={ic_warn_ref}

.save v(shdn) v(warn) v(xdut.vref) v(xdut.tsh) v(xdut.tsl) v(xdut.twh) v(xdut.twl) v(xdut.xladder.fine19) v(xdut.xladder.fine12)
.save v(xdut.va) v(xdut.vb) v(xdut.vptat) v(xdut.pg) v(xdut.ibop)
.save v(xdut.xbgr.e2) v(xdut.xbgr.e3) v(xdut.xladder.fine20) v(xdut.xladder.base_fine)
.save v(xdut.xopamp.first) v(xdut.xopamp.mirror) v(xdut.xopamp.pbias) v(xdut.xopamp.tail)
.csparam nominal_vdd={vdd}


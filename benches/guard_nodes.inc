* WATCHED NODES OUTSIDE THE RAILS
* Read inside a .control block after an operating point of the whole circuit, with top
* set to the supply plus 50 mV: adds to outside the count of the core's watched nodes
* above top or below -50 mV. Each block's nodes are in a loop of their own, so that the
* paths still name nets in a flat extraction of the whole macro, where xbgr.e2 becomes
* xbgr_e2.
foreach node vref vptat pg ibop va vb tsh tsl twh twl
  let outside = outside + (v(xdut.{$node}) gt top) + (v(xdut.{$node}) lt -0.05)
end
foreach node e2 e3
  let outside = outside + (v(xdut.xbgr.{$node}) gt top) + (v(xdut.xbgr.{$node}) lt -0.05)
end
foreach node fine20 base_fine
  let outside = outside + (v(xdut.xladder.{$node}) gt top) + (v(xdut.xladder.{$node}) lt -0.05)
end
foreach node first mirror pbias tail
  let outside = outside + (v(xdut.xopamp.{$node}) gt top) + (v(xdut.xopamp.{$node}) lt -0.05)
end

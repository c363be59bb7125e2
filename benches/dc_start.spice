* the enabled state of benches/enabled_state.spice behind the deck's .param
* dcstart: 1 holds the same nodes, so that a run at constant supply starts
* with the ring running on settled bias lines, and 0 ties them to zero, which
* is the trivial operating point of a run from zero supply
.ic v(xh.xdut.clk_en)={dcstart*1.0} v(xh.xdut.ringp)={dcstart*0.3} v(xh.xdut.ringn)=0
+ v(xh.xdut.xcore.r1p)=0 v(xh.xdut.xcore.r1n)={dcstart*0.3}
+ v(xh.xdut.xcore.r2p)={dcstart*0.3} v(xh.xdut.xcore.r2n)=0
+ v(xh.xdut.xcore.r3p)=0 v(xh.xdut.xcore.r3n)={dcstart*0.3}


* the enabled state of benches/enabled_state.spice behind the deck's .param
* dcstart: 1 holds the same nodes, so that a run at constant supply starts
* with the ring running on settled bias lines, and 0 ties them to zero, which
* is the trivial operating point of a run from zero supply
.ic v(xh.xdut.clk_en)={dcstart*1.0} v(xh.xdut.ringp)={dcstart*0.28} v(xh.xdut.ringn)={dcstart*0.05}
+ v(xh.xdut.xcore.r1p)={dcstart*0.05} v(xh.xdut.xcore.r1n)={dcstart*0.28}
+ v(xh.xdut.xcore.r2p)={dcstart*0.28} v(xh.xdut.xcore.r2n)={dcstart*0.05}
+ v(xh.xdut.xcore.r3p)={dcstart*0.05} v(xh.xdut.xcore.r3n)={dcstart*0.28}


* bias nodes near their working levels in the held runs, and on vss in the
* runs from zero supply, as in the enabled state
.nodeset v(xh.ibias)={dcstart*0.37}
+ v(xh.xdut.xin.casn)={dcstart*0.69} v(xh.xdut.nbias)={dcstart*0.65} v(xh.xdut.vrep)={dcstart*0.3}
+ v(xh.xsink.bc)={dcstart*0.33} v(xh.xsink.ref)={dcstart*0.41} v(xh.xsink.xr)={dcstart*0.18}
+ v(xh.xsink.xo)={dcstart*0.17} v(xh.xsink.xc)={dcstart*0.28}

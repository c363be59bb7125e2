* enabled operating point for the benches other than startup
* clk_en is set and every ring stage's output is held off balance, in turn
* high and low, so that the ring runs at once on settled bias lines; with
* fewer stages held the operating point failed in some mismatch samples and
* at slow_cold; the held levels stay 50 mV inside the ring's swing (0.05 and
* 0.28 V), since held at 0 and 0.3 V the operating point of one of 20
* mismatch samples at typical failed with nan in every node
.ic v(xh.xdut.clk_en)=1.0 v(xh.xdut.ringp)=0.28 v(xh.xdut.ringn)=0.05
+ v(xh.xdut.xcore.r1p)=0.05 v(xh.xdut.xcore.r1n)=0.28
+ v(xh.xdut.xcore.r2p)=0.28 v(xh.xdut.xcore.r2n)=0.05
+ v(xh.xdut.xcore.r3p)=0.05 v(xh.xdut.xcore.r3n)=0.28


* bias nodes and the reference sink's inner nodes near their working
* levels, since with the pin's common-gate stage the held operating point
* failed in some mismatch samples, from nan in the sink's first iteration
* none of them follows vdd: decks that alter the supply keep the corner's
* vdd parameter, and nodesets of the tails' lines set from it stopped the
* operating point at 1.20 V in runs whose corner sets 1.08 or 1.32 V
.nodeset v(xh.ibias)=0.37
+ v(xh.xdut.xin.casn)=0.69 v(xh.xdut.nbias)=0.65 v(xh.xdut.vrep)=0.3
+ v(xh.xsink.bc)=0.33 v(xh.xsink.ref)=0.41 v(xh.xsink.xr)=0.18 v(xh.xsink.xo)=0.17 v(xh.xsink.xc)=0.28

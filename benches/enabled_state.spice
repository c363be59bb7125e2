* enabled operating point for the benches other than startup
* clk_en is set and every ring stage's output is held off balance, in turn
* high and low, so that the ring runs at once on settled bias lines; with
* fewer stages held the operating point failed in some mismatch samples and
* at slow_cold
.ic v(xh.xdut.clk_en)=1.0 v(xh.xdut.ringp)=0.3 v(xh.xdut.ringn)=0
+ v(xh.xdut.xcore.r1p)=0 v(xh.xdut.xcore.r1n)=0.3
+ v(xh.xdut.xcore.r2p)=0.3 v(xh.xdut.xcore.r2n)=0
+ v(xh.xdut.xcore.r3p)=0 v(xh.xdut.xcore.r3n)=0.3


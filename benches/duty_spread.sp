RobustRingClock duty spread: ring duty and clock buffer edge skew at nominal controls
.include cells/ring_core.spice
.include cells/robustringclock.spice
.include benches/ibias_sink.spice
.include benches/harness.spice

* enabled from the start (benches/enabled_state.spice)
* 0.8 us to settle, then room for nine ring cycles at 5.9 MHz
vdd vdd 0 {vdd}
ven en_src 0 {vdd}
vref vref_src 0 0.3
vtune vtune_src 0 0.65
vb vb_src 0 1.0
xh vdd 0 en_src vref_src vtune_src vb_src clk harness
.include benches/enabled_state.spice

.control
save v(clk) v(vdd) v(xh.xdut.ringp) v(xh.xdut.ringn)
tran 0.5n 2.5u
let vmid = 0.5*v(vdd)[length(v(vdd))-1]
let ring = v(xh.xdut.ringp) - v(xh.xdut.ringn)

* eight whole cycles of the ring's differential output from 0.8 us
meas tran rr1 when ring=0 rise=1 td=0.8u
meas tran rf1 when ring=0 fall=1 td=rr1
meas tran rr8 when ring=0 rise=8 td=0.8u
meas tran rf8 when ring=0 fall=1 td=rr8
meas tran rr9 when ring=0 rise=9 td=0.8u
let period = (rr9 - rr1)/8

* clk follows ringp, so each clk edge is the first one after its ring edge
meas tran cr1 when v(clk)=vmid rise=1 td=rr1
meas tran cf1 when v(clk)=vmid fall=1 td=rf1
meas tran cr8 when v(clk)=vmid rise=1 td=rr8
meas tran cf8 when v(clk)=vmid fall=1 td=rf8

* first and eighth cycle averaged
let ring_duty = 100*((rf1 - rr1) + (rf8 - rr8))/(2*period)
let clk_duty = 100*((cf1 - cr1) + (cf8 - cr8))/(2*period)
let rise_delay_ns = 1e9*((cr1 - rr1) + (cr8 - rr8))/2
let fall_delay_ns = 1e9*((cf1 - rf1) + (cf8 - rf8))/2
let skew_pct = 100*1e-9*(fall_delay_ns - rise_delay_ns)/period
let period_ns = 1e9*period
echo "period_ns = $&period_ns"
echo "ring_duty_pct = $&ring_duty"
echo "clk_duty_pct = $&clk_duty"
echo "rise_delay_ns = $&rise_delay_ns"
echo "fall_delay_ns = $&fall_delay_ns"
echo "skew_pct = $&skew_pct"
.endc
.end

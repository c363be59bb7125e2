RobustRingClock clock: frequency at nominal controls, duty and swing over vtune
.include cells/ring_core.spice
.include cells/robustringclock.spice
.include benches/ibias_sink.spice
.include benches/harness.spice

* enabled from the start: the operating point is solved with en high, clk_en
* set and the ring's output and second stage held off balance, so that the
* ring runs at once on settled bias lines; start-up from en is the startup
* bench's. With the output alone held, the operating point failed in 8 of
* 20 mismatch samples
* one transient, vtune held at 0.65, 0.3 and 1.0 V in turn; each point
* settles (0.8 us for the first, 0.3 us after a step, about 15 time
* constants of the 10 kOhm source into the vtune node) and then has room for
* eleven rising edges at 6.1, 8.5 and 4.6 MHz, about 0.75 times the
* typical figures
vdd vdd 0 {vdd}
ven en_src 0 {vdd}
vref vref_src 0 0.3
vtune vtune_src 0 pwl(0 0.65 2.6u 0.65 2.61u 0.3 4.2u 0.3 4.21u 1.0)
vb vb_src 0 1.0
xh vdd 0 en_src vref_src vtune_src vb_src clk harness
.ic v(xh.xdut.clk_en)=1.0 v(xh.xdut.ringp)=0.3 v(xh.xdut.ringn)=0
+ v(xh.xdut.xcore.r2p)=0.3 v(xh.xdut.xcore.r2n)=0

* 10 GOhm from every node to ground, because at slow_cold the enabled
* operating point failed without it (nodes between two off devices see almost
* no conductance there) and at 1 TOhm in one of 27 supply and temperature
* points; 0.1 nA at 1 V against the 50 nA of the smallest branch
.option method=gear reltol=1e-4 rshunt=1e10

.control
save v(clk) v(vdd) v(xh.xdut.ringp)
tran 0.5n 6.9u
let vmid = 0.5*v(vdd)[length(v(vdd))-1]
compose vts values 0.65 0.3 1.0
compose starts values 0.8e-6 2.9e-6 4.5e-6
compose ends values 2.6e-6 4.2e-6 6.9e-6
let k = 0
while k < 3
  let vt = vts[k]
  let ts = starts[k]
  let te = ends[k]
  * each point's figures come from its own measurements: a measurement that
  * fails leaves the preset, which fails the window check
  let tr1 = 0
  let tr11 = 1
  meas tran tr1 when v(clk)=vmid rise=1 td=$&ts
  meas tran tr11 when v(clk)=vmid rise=11 td=$&ts
  if tr11 < te
    meas tran tf1 when v(clk)=vmid fall=1 td=tr1
    meas tran tr10 when v(clk)=vmid rise=10 td=$&ts
    meas tran tf10 when v(clk)=vmid fall=1 td=tr10
    meas tran clkmax max v(clk) from=tr1 to=tr11
    meas tran clkmin min v(clk) from=tr1 to=tr11
    meas tran ringmax max v(xh.xdut.ringp) from=tr1 to=tr11
    let period = (tr11 - tr1)/10
    let freq = 1e-6/period
    let duty = 100*((tf1 - tr1) + (tf10 - tr10))/(2*period)
    let swing = 100*(clkmax - clkmin)/v(vdd)[length(v(vdd))-1]
    if k = 0
      echo "freq_mhz = $&freq"
    end
    echo "duty_pct = $&duty"
    echo "swing_pct = $&swing"
    echo "ring_high_v = $&ringmax"
  else
    echo "vtune $&vt V: ten cycles did not end before the next step"
    if k = 0
      echo "freq_mhz = none"
    end
    echo "duty_pct = none"
    echo "swing_pct = none"
    echo "ring_high_v = none"
  end
  let k = k + 1
end
.endc
.end

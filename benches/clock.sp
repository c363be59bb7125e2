RobustRingClock clock: frequency at nominal controls, duty and swing over vtune
.include cells/ring_core.spice
.include cells/robustringclock.spice
.include benches/ibias_sink.spice
.include benches/harness.spice

* enabled from the start (benches/enabled_state.spice)
* one transient, vtune held at 0.65, 0.3 and 1.0 V in turn; each point
* settles first (0.8 us at the start, 0.3 us after the step to 0.3 V and
* 0.7 us after the step to 1.0 V, where the ring needs about four cycles) and
* then has room for six rising edges at 6.1, 8.5 and 4.6 MHz, about 0.75
* times the typical figures
vdd vdd 0 {vdd}
ven en_src 0 {vdd}
vref vref_src 0 0.3
vtune vtune_src 0 pwl(0 0.65 1.8u 0.65 1.81u 0.3 2.85u 0.3 2.86u 1.0)
vb vb_src 0 1.0
xh vdd 0 en_src vref_src vtune_src vb_src clk harness
.include benches/enabled_state.spice

.control
save v(clk) v(vdd) v(xh.xdut.ringp)
tran 0.5n 4.85u
let vmid = 0.5*v(vdd)[length(v(vdd))-1]
compose vts values 0.65 0.3 1.0
compose starts values 0.8e-6 2.1e-6 3.55e-6
compose ends values 1.8e-6 2.85e-6 4.85e-6
let k = 0
while k < 3
  let vt = vts[k]
  let ts = starts[k]
  let te = ends[k]
  * each point's figures come from its own measurements: a measurement that
  * fails leaves the preset, which fails the window check
  let tr1 = 0
  let tr6 = 1
  meas tran tr1 when v(clk)=vmid rise=1 td=$&ts
  meas tran tr6 when v(clk)=vmid rise=6 td=$&ts
  if tr6 < te
    meas tran tf1 when v(clk)=vmid fall=1 td=tr1
    meas tran tr5 when v(clk)=vmid rise=5 td=$&ts
    meas tran tf5 when v(clk)=vmid fall=1 td=tr5
    meas tran clkmax max v(clk) from=tr1 to=tr6
    meas tran clkmin min v(clk) from=tr1 to=tr6
    meas tran ringmax max v(xh.xdut.ringp) from=tr1 to=tr6
    let period = (tr6 - tr1)/5
    let freq = 1e-6/period
    let duty = 100*((tf1 - tr1) + (tf5 - tr5))/(2*period)
    let swing = 100*(clkmax - clkmin)/v(vdd)[length(v(vdd))-1]
    if k = 0
      echo "freq_mhz = $&freq"
    end
    echo "duty_pct = $&duty"
    echo "swing_pct = $&swing"
    echo "ring_high_v = $&ringmax"
  else
    echo "vtune $&vt V: five cycles did not end before the next step"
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

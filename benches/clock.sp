RobustRingClock clock: frequency at nominal controls, duty and swing over vtune
.include cells/ring_core.spice
.include cells/robustringclock.spice
.include benches/ibias_sink.spice
.include benches/harness.spice

* every run starts with all sources at zero and enables after their ramp,
* because the operating point of the disabled latches does not converge at
* every corner
vdd vdd 0 pwl(0 0 0.1u {vdd})
ven en_src 0 pwl(0 0 0.2u 0 0.201u {vdd})
vref vref_src 0 pwl(0 0 0.1u 0.3)
vtune vtune_src 0 pwl(0 0 0.1u 0.65)
vb vb_src 0 pwl(0 0 0.1u 1.0)
xh vdd 0 en_src vref_src vtune_src vb_src clk harness

.option method=gear reltol=1e-4

.control
save v(clk) v(vdd) v(xh.xdut.ringp)
foreach vt 0.65 0.3 1.0
  alter @vtune[pwl] = [ 0 0 0.1u $vt ]
  tran 0.5n 6.2u
  let vmid = 0.5*v(vdd)[length(v(vdd))-1]
  meas tran tr1 when v(clk)=vmid rise=1 td=3.5u
  meas tran tr11 when v(clk)=vmid rise=11 td=3.5u
  meas tran tf1 when v(clk)=vmid fall=1 td=tr1
  meas tran tr10 when v(clk)=vmid rise=10 td=3.5u
  meas tran tf10 when v(clk)=vmid fall=1 td=tr10
  meas tran clkmax max v(clk) from=tr1 to=tr11
  meas tran clkmin min v(clk) from=tr1 to=tr11
  meas tran ringmax max v(xh.xdut.ringp) from=tr1 to=tr11
  let period = (tr11 - tr1)/10
  let freq = 1e-6/period
  let duty = 100*((tf1 - tr1) + (tf10 - tr10))/(2*period)
  let swing = 100*(clkmax - clkmin)/v(vdd)[length(v(vdd))-1]
  if $vt = 0.65
    echo "freq_mhz = $&freq"
  end
  echo "duty_pct = $&duty"
  echo "swing_pct = $&swing"
  echo "ring_high_v = $&ringmax"
end
.endc
.end

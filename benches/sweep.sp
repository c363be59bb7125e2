RobustRingClock sweep: frequency over vtune 0.3 to 1.0 V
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
save v(clk) v(vdd)
set fmin = 1e9
set fmax = 0
foreach vt 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0
  alter @vtune[pwl] = [ 0 0 0.1u $vt ]
  tran 0.5n 6.2u
  let vmid = 0.5*v(vdd)[length(v(vdd))-1]
  meas tran tr1 when v(clk)=vmid rise=1 td=3.5u
  meas tran tr11 when v(clk)=vmid rise=11 td=3.5u
  let freq = 10e-6/(tr11 - tr1)
  echo "vtune $vt V: $&freq MHz"
  if freq < $fmin
    set fmin = $&freq
  end
  if freq > $fmax
    set fmax = $&freq
  end
end
echo "f_low_mhz = $fmin"
echo "f_high_mhz = $fmax"
.endc
.end

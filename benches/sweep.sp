RobustRingClock sweep: frequency over vtune 0.3 to 1.0 V
.include cells/ring_core.spice
.include cells/robustringclock.spice
.include benches/ibias_sink.spice
.include benches/harness.spice

vdd vdd 0 {vdd}
ven en_src 0 pwl(0 0 20n 0 21n {vdd})
vref vref_src 0 0.3
vtune vtune_src 0 0.65
vb vb_src 0 1.0
xh vdd 0 en_src vref_src vtune_src vb_src clk harness

* bias nodes start near their typical operating point
.ic v(xh.ibias)=0.62 v(xh.xdut.pbias_t)=0.62 v(xh.xdut.nbias)=0.73

.option method=gear reltol=1e-4

.control
save v(clk) v(vdd)
set fmin = 1e9
set fmax = 0
foreach vt 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0
  alter vtune dc=$vt
  tran 0.5n 4u
  let vmid = 0.5*v(vdd)[0]
  meas tran tr1 when v(clk)=vmid rise=1 td=2u
  meas tran tr11 when v(clk)=vmid rise=11 td=2u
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

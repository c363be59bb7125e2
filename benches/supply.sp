RobustRingClock supply: frequency pushing from 1.08 to 1.32 V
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
foreach vs 1.20 1.08 1.32
  alter vdd dc=$vs
  alter @ven[pwl] = [ 0 0 20n 0 21n $vs ]
  tran 0.5n 4u
  let vmid = 0.5*v(vdd)[0]
  meas tran tr1 when v(clk)=vmid rise=1 td=2u
  meas tran tr11 when v(clk)=vmid rise=11 td=2u
  let freq = 10e-6/(tr11 - tr1)
  echo "vdd $vs V: $&freq MHz"
  if $vs = 1.20
    set fnom = $&freq
    set fmin = $&freq
    set fmax = $&freq
  end
  if freq < $fmin
    set fmin = $&freq
  end
  if freq > $fmax
    set fmax = $&freq
  end
end
let pushing = 100*($fmax - $fmin)/$fnom
echo "pushing_pct = $&pushing"
.endc
.end

RobustRingClock supply: frequency pushing from 1.08 to 1.32 V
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
foreach vs 1.20 1.08 1.32
  alter @vdd[pwl] = [ 0 0 0.1u $vs ]
  alter @ven[pwl] = [ 0 0 0.2u 0 0.201u $vs ]
  tran 0.5n 5.5u
  let vmid = 0.5*v(vdd)[length(v(vdd))-1]
  meas tran tr1 when v(clk)=vmid rise=1 td=3.5u
  meas tran tr11 when v(clk)=vmid rise=11 td=3.5u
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

RobustRingClock temperature: frequency span from -40 to 105 C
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
set spanmax = 0
foreach vt 0.30 0.65 1.00
  alter @vtune[pwl] = [ 0 0 0.1u $vt ]
  foreach tc 27 -40 105
    option temp=$tc
    tran 0.5n 6.2u
    let vmid = 0.5*v(vdd)[length(v(vdd))-1]
    meas tran tr1 when v(clk)=vmid rise=1 td=3.5u
    meas tran tr11 when v(clk)=vmid rise=11 td=3.5u
    let freq = 10e-6/(tr11 - tr1)
    echo "vtune $vt V, $tc C: $&freq MHz"
    if $tc = 27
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
  let span = 100*($fmax - $fmin)/$fnom
  echo "vtune $vt V: span $&span %"
  if span > $spanmax
    set spanmax = $&span
  end
end
echo "span_pct = $spanmax"
.endc
.end

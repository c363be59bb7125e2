RobustRingClock supply: frequency pushing from 1.08 to 1.32 V
.include cells/ring_core.spice
.include cells/robustringclock.spice
.include benches/ibias_sink.spice
.include benches/harness.spice

* enabled from the start (benches/enabled_state.spice)
* each supply point settles for 0.8 us and then has room for eleven rising
* edges at 5.5 MHz, about 0.7 times the typical figure
vdd vdd 0 {vdd}
ven en_src 0 {vdd}
vref vref_src 0 0.3
vtune vtune_src 0 0.65
vb vb_src 0 1.0
xh vdd 0 en_src vref_src vtune_src vb_src clk harness
.include benches/enabled_state.spice

.control
save v(clk) v(vdd)
set failed = 0
foreach vs 1.20 1.08 1.32
  alter vdd dc=$vs
  alter ven dc=$vs
  tran 0.5n 2.8u
  let vmid = 0.5*v(vdd)[length(v(vdd))-1]
  * a measurement that fails leaves its preset, which fails the window check
  let tr1 = 0
  let tr11 = 1
  meas tran tr1 when v(clk)=vmid rise=1 td=0.8u
  meas tran tr11 when v(clk)=vmid rise=11 td=0.8u
  if tr11 > 2.8u
    echo "vdd $vs V: ten cycles did not end within the run"
    set failed = 1
  end
  let freq = 10e-6/(tr11 - tr1)
  if $failed = 0
    echo "vdd $vs V: $&freq MHz"
  end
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
if $failed = 0
  let pushing = 100*($fmax - $fmin)/$fnom
  echo "pushing_pct = $&pushing"
else
  echo "a point has no figure, so no pushing is printed"
end
.endc
.end

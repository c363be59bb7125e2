RobustRingClock sweep: frequency over vtune 0.3 to 1.0 V
.include cells/ring_core.spice
.include cells/robustringclock.spice
.include benches/ibias_sink.spice
.include benches/harness.spice

* enabled from the start (benches/enabled_state.spice)
* one transient, a vtune staircase from 0.3 to 1.0 V in 0.1 V steps; each
* point settles (0.8 us for the first, 0.4 us or about three cycles after a
* step) and then has room for five rising edges at 8 MHz (0.3 to 0.5 V),
* 6.5 MHz (0.6 V), 5.5 MHz (0.7 V) and 4.5 MHz (0.8 to 1.0 V), about 0.8
* times the lowest figures of the corners
vdd vdd 0 {vdd}
ven en_src 0 {vdd}
vref vref_src 0 0.3
vtune vtune_src 0 pwl(0 0.3 1.45u 0.3 1.46u 0.4 2.5u 0.4 2.51u 0.5 3.55u 0.5 3.56u 0.6
+ 4.75u 0.6 4.76u 0.7 6.1u 0.7 6.11u 0.8 7.65u 0.8 7.66u 0.9 9.2u 0.9 9.21u 1.0)
vb vb_src 0 1.0
xh vdd 0 en_src vref_src vtune_src vb_src clk harness
.include benches/enabled_state.spice

.control
save v(clk) v(vdd)
tran 0.5n 10.75u
let vmid = 0.5*v(vdd)[length(v(vdd))-1]
compose vts values 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0
compose starts values 0.8e-6 1.85e-6 2.9e-6 3.95e-6 5.15e-6 6.5e-6 8.05e-6 9.6e-6
compose ends values 1.45e-6 2.5e-6 3.55e-6 4.75e-6 6.1e-6 7.65e-6 9.2e-6 10.75e-6
set fmin = 1e9
set fmax = 0
set failed = 0
let k = 0
while k < 8
  let vt = vts[k]
  let ts = starts[k]
  let te = ends[k]
  * a measurement that fails leaves its preset, which fails the window check
  let tr1 = 0
  let tr5 = 1
  meas tran tr1 when v(clk)=vmid rise=1 td=$&ts
  meas tran tr5 when v(clk)=vmid rise=5 td=$&ts
  if tr5 < te
    let freq = 4e-6/(tr5 - tr1)
    echo "vtune $&vt V: $&freq MHz"
    if freq < $fmin
      set fmin = $&freq
    end
    if freq > $fmax
      set fmax = $&freq
    end
  else
    echo "vtune $&vt V: four cycles did not end before the next step"
    set failed = 1
  end
  let k = k + 1
end
if $failed = 0
  echo "f_low_mhz = $fmin"
  echo "f_high_mhz = $fmax"
else
  echo "a point has no figure, so no tuning range is printed"
end
.endc
.end

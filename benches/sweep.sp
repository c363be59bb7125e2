RobustRingClock sweep: frequency over vtune 0.3 to 1.0 V
.include cells/ring_core.spice
.include cells/robustringclock.spice
.include benches/ibias_sink.spice
.include benches/harness.spice

* enabled from the start (benches/enabled_state.spice)
* one transient, a vtune staircase from 0.3 to 1.0 V in 0.1 V steps; each
* point settles (0.8 us for the first, 0.4 us or about three cycles after a
* step) and then has room for nine rising edges at 8 MHz (0.3 to 0.5 V),
* 6.5 MHz (0.6 V), 5.5 MHz (0.7 V) and 4.5 MHz (0.8 to 1.0 V), about 0.8
* times the lowest figures of the corners
vdd vdd 0 {vdd}
ven en_src 0 {vdd}
vref vref_src 0 0.3
vtune vtune_src 0 pwl(0 0.3 1.95u 0.3 1.96u 0.4 3.5u 0.4 3.51u 0.5 5.05u 0.5 5.06u 0.6
+ 6.85u 0.6 6.86u 0.7 8.9u 0.7 8.91u 0.8 11.3u 0.8 11.31u 0.9 13.7u 0.9 13.71u 1.0)
vb vb_src 0 1.0
xh vdd 0 en_src vref_src vtune_src vb_src clk harness
.include benches/enabled_state.spice

.option method=gear reltol=1e-4

.control
save v(clk) v(vdd)
tran 0.5n 16.1u
let vmid = 0.5*v(vdd)[length(v(vdd))-1]
compose vts values 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0
compose starts values 0.8e-6 2.35e-6 3.9e-6 5.45e-6 7.25e-6 9.3e-6 11.7e-6 14.1e-6
compose ends values 1.95e-6 3.5e-6 5.05e-6 6.85e-6 8.9e-6 11.3e-6 13.7e-6 16.1e-6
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
  let tr9 = 1
  meas tran tr1 when v(clk)=vmid rise=1 td=$&ts
  meas tran tr9 when v(clk)=vmid rise=9 td=$&ts
  if tr9 < te
    let freq = 8e-6/(tr9 - tr1)
    echo "vtune $&vt V: $&freq MHz"
    if freq < $fmin
      set fmin = $&freq
    end
    if freq > $fmax
      set fmax = $&freq
    end
  else
    echo "vtune $&vt V: eight cycles did not end before the next step"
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

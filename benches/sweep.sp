RobustRingClock sweep: frequency over vtune 0.3 to 1.0 V
.include cells/ring_core.spice
.include cells/robustringclock.spice
.include benches/ibias_sink.spice
.include benches/harness.spice

* enabled from the start: the operating point is solved with en high, clk_en
* set and the ring's output and second stage held off balance, so that the
* ring runs at once on settled bias lines; start-up from en is the startup
* bench's
* one transient, a vtune staircase from 0.3 to 1.0 V in 0.1 V steps; each
* point settles (0.8 us for the first, 0.3 us after a step, about 15 time
* constants of the 10 kOhm source into the vtune node) and then has room for
* nine rising edges at 8 MHz (0.3 to 0.5 V), 6.5 MHz (0.6 V), 5.5 MHz
* (0.7 V) and 4.5 MHz (0.8 to 1.0 V), about 0.8 times the lowest figures of
* the corners
vdd vdd 0 {vdd}
ven en_src 0 {vdd}
vref vref_src 0 0.3
vtune vtune_src 0 pwl(0 0.3 1.95u 0.3 1.96u 0.4 3.4u 0.4 3.41u 0.5 4.85u 0.5 4.86u 0.6
+ 6.55u 0.6 6.56u 0.7 8.5u 0.7 8.51u 0.8 10.8u 0.8 10.81u 0.9 13.1u 0.9 13.11u 1.0)
vb vb_src 0 1.0
xh vdd 0 en_src vref_src vtune_src vb_src clk harness
.ic v(xh.xdut.clk_en)=1.0 v(xh.xdut.ringp)=0.3 v(xh.xdut.ringn)=0
+ v(xh.xdut.xcore.r2p)=0.3 v(xh.xdut.xcore.r2n)=0

* 10 GOhm from every node to ground, because at slow_cold the enabled
* operating point failed without it (nodes between two off devices see almost
* no conductance there) and at 1 TOhm in one of 27 supply and temperature
* points; 0.1 nA at 1 V against the 50 nA of the smallest branch
.option method=gear reltol=1e-4 rshunt=1e10

.control
save v(clk) v(vdd)
tran 0.5n 15.4u
let vmid = 0.5*v(vdd)[length(v(vdd))-1]
compose vts values 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0
compose starts values 0.8e-6 2.25e-6 3.7e-6 5.15e-6 6.85e-6 8.8e-6 11.1e-6 13.4e-6
compose ends values 1.95e-6 3.4e-6 4.85e-6 6.55e-6 8.5e-6 10.8e-6 13.1e-6 15.4e-6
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

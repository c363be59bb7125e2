RobustRingClock temperature: frequency span from -40 to 105 C
.include cells/ring_core.spice
.include cells/robustringclock.spice
.include benches/ibias_sink.spice
.include benches/harness.spice

* enabled from the start: the operating point is solved with en high, clk_en
* set and the ring's output and second stage held off balance, so that the
* ring runs at once on settled bias lines; start-up from en is the startup
* bench's
* one transient a temperature, vtune held at 0.3, 0.65 and 1.0 V in turn;
* each point settles (0.8 us for the first, 0.3 us after a step, about 15
* time constants of the 10 kOhm source into the vtune node) and then has room
* for eleven rising edges at 8.5, 6.5 and 4.8 MHz, about 0.8 times the
* typical figures
vdd vdd 0 {vdd}
ven en_src 0 {vdd}
vref vref_src 0 0.3
vtune vtune_src 0 pwl(0 0.3 2.1u 0.3 2.11u 0.65 4.1u 0.65 4.11u 1.0)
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
compose vts values 0.3 0.65 1.0
compose starts values 0.8e-6 2.4e-6 4.4e-6
compose ends values 2.1e-6 4.1e-6 6.7e-6
compose fnom values 0 0 0
compose fmin values 1e9 1e9 1e9
compose fmax values 0 0 0
set failed = 0
foreach tc 27 -40 105
  option temp=$tc
  tran 0.5n 6.7u
  let vmid = 0.5*v(vdd)[length(v(vdd))-1]
  let k = 0
  while k < 3
    let vt = vts[k]
    let ts = starts[k]
    let te = ends[k]
    * a measurement that fails leaves its preset, which fails the window check
    let tr1 = 0
    let tr11 = 1
    meas tran tr1 when v(clk)=vmid rise=1 td=$&ts
    meas tran tr11 when v(clk)=vmid rise=11 td=$&ts
    if tr11 < te
      let freq = 10e-6/(tr11 - tr1)
      echo "vtune $&vt V, $tc C: $&freq MHz"
      if $tc = 27
        let fnom[k] = freq
      end
      if freq < fmin[k]
        let fmin[k] = freq
      end
      if freq > fmax[k]
        let fmax[k] = freq
      end
    else
      echo "vtune $&vt V, $tc C: ten cycles did not end before the next step"
      set failed = 1
    end
    let k = k + 1
  end
end
if $failed = 0
  let span = 100*(fmax - fmin)/fnom
  echo "span at vtune 0.3, 0.65 and 1.0 V: $&span %"
  let spanmax = vecmax(span)
  echo "span_pct = $&spanmax"
else
  echo "a point has no figure, so no span is printed"
end
.endc
.end

RobustRingClock temperature: frequency span from -40 to 105 C
.include cells/ring_core.spice
.include cells/robustringclock.spice
.include benches/ibias_sink.spice
.include benches/harness.spice

* enabled from the start (benches/enabled_state.spice)
* one transient a temperature, vtune held at 0.3, 0.65 and 1.0 V in turn;
* each point settles first (0.8 us at the start, 0.5 us after the step to
* 0.65 V and 0.7 us after the step to 1.0 V, where the ring needs about four
* cycles) and then has room for eleven rising edges at 8.5, 6.5 and 4.8 MHz,
* about 0.8 times the typical figures
vdd vdd 0 {vdd}
ven en_src 0 {vdd}
vref vref_src 0 0.3
vtune vtune_src 0 pwl(0 0.3 2.1u 0.3 2.11u 0.65 4.3u 0.65 4.31u 1.0)
vb vb_src 0 1.0
xh vdd 0 en_src vref_src vtune_src vb_src clk harness
.include benches/enabled_state.spice

.control
save v(clk) v(vdd)
compose vts values 0.3 0.65 1.0
compose starts values 0.8e-6 2.6e-6 5.0e-6
compose ends values 2.1e-6 4.3e-6 7.3e-6
compose fnom values 0 0 0
compose fmin values 1e9 1e9 1e9
compose fmax values 0 0 0
set failed = 0
foreach tc 27 -40 105
  option temp=$tc
  tran 0.5n 7.3u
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

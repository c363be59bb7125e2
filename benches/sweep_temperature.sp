RobustRingClock sweep_temperature: clk from -40 to 105 C at vtune 0.3, 0.65 and 1.0 V
.include cells/ring_core.spice
.include cells/robustringclock.spice
.include benches/ibias_sink.spice
.include benches/harness.spice

* enabled from the start (benches/enabled_state.spice)
* one transient a temperature, vtune held at 0.3, 0.65 and 1.0 V in turn;
* each point settles first (0.8 us at the start, 0.5 us after the step to
* 0.65 V and 0.7 us after the step to 1.0 V, where the ring needs about four
* cycles) and then has room for ten cycles at 6.2, 5.0 and 3.7 MHz, 0.6 to
* 0.7 times the typical figures
* the corner sets process and supply only, as the temperature is swept
vdd vdd 0 {vdd}
ven en_src 0 {vdd}
vref vref_src 0 0.3
vtune vtune_src 0 pwl(0 0.3 2.4u 0.3 2.41u 0.65 4.9u 0.65 4.91u 1.0)
vb vb_src 0 1.0
xh vdd 0 en_src vref_src vtune_src vb_src clk harness
.include benches/enabled_state.spice

* clk and vdd of each temperature go to their own file, and each point's
* window to the log, for scripts/sweep.tcl, which measures the frequency
.control
save v(clk) v(vdd)
set wr_singlescale
set wr_vecnames
compose vts values 0.3 0.65 1.0
compose starts values 0.8e-6 2.9e-6 5.6e-6
compose ends values 2.4e-6 4.9e-6 8.3e-6
let windows = 0
foreach tc -40 -10 27 60 105
  option temp=$tc
  tran 0.5n 8.3u
  wrdata clk_t{$tc}.dat v(clk) v(vdd)
  let k = 0
  while k < length(vts)
    let vt = vts[k]
    let ts = starts[k]
    let te = ends[k]
    echo "window file clk_t{$tc}.dat temp_c $tc vtune_v $&vt start_s $&ts end_s $&te cycles 10"
    let k = k + 1
    let windows = windows + 1
  end
end
echo "windows = $&windows"
.endc
.end

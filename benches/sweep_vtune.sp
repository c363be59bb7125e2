RobustRingClock sweep_vtune: clk over a vtune staircase from 0.30 to 1.00 V
.include cells/ring_core.spice
.include cells/robustringclock.spice
.include benches/ibias_sink.spice
.include benches/harness.spice

* enabled from the start (benches/enabled_state.spice)
* one transient, vtune in 0.05 V steps every 2.4 us; each point settles
* (0.8 us for the first, 0.4 us after a step) and then has 2.0 us, room for
* eight cycles at 4 MHz, about 0.8 times the lowest figure of the corners
* the steps ramp over 50 ns; with 10 ns ramps the slow_cold run stopped at
* 22.3 us with its timestep too small on the en pin as the en latch closed
vdd vdd 0 {vdd}
ven en_src 0 {vdd}
vref vref_src 0 0.3
vtune vtune_src 0 pwl(0 0.30 2.80u 0.30 2.85u 0.35 5.20u 0.35 5.25u 0.40 7.60u 0.40
+ 7.65u 0.45 10.00u 0.45 10.05u 0.50 12.40u 0.50 12.45u 0.55 14.80u 0.55 14.85u 0.60
+ 17.20u 0.60 17.25u 0.65 19.60u 0.65 19.65u 0.70 22.00u 0.70 22.05u 0.75 24.40u 0.75
+ 24.45u 0.80 26.80u 0.80 26.85u 0.85 29.20u 0.85 29.25u 0.90 31.60u 0.90 31.65u 0.95
+ 34.00u 0.95 34.05u 1.00)
vb vb_src 0 1.0
xh vdd 0 en_src vref_src vtune_src vb_src clk harness
.include benches/enabled_state.spice

* clk and vdd go to clk.dat, and each point's window to the log, for
* scripts/sweep.tcl, which measures the frequency
.control
save v(clk) v(vdd)
tran 0.5n 36.4u
set wr_singlescale
set wr_vecnames
wrdata clk.dat v(clk) v(vdd)
compose vts values 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00
compose starts values 0.8e-6 3.2e-6 5.6e-6 8.0e-6 10.4e-6 12.8e-6 15.2e-6 17.6e-6 20.0e-6 22.4e-6 24.8e-6 27.2e-6 29.6e-6 32.0e-6 34.4e-6
compose ends values 2.8e-6 5.2e-6 7.6e-6 10.0e-6 12.4e-6 14.8e-6 17.2e-6 19.6e-6 22.0e-6 24.4e-6 26.8e-6 29.2e-6 31.6e-6 34.0e-6 36.4e-6
let k = 0
while k < length(vts)
  let vt = vts[k]
  let ts = starts[k]
  let te = ends[k]
  echo "window file clk.dat vtune_v $&vt start_s $&ts end_s $&te cycles 8"
  let k = k + 1
end
echo "windows = $&k"
.endc
.end

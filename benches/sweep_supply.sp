RobustRingClock sweep_supply: clk over a supply staircase from 1.08 to 1.32 V
.include cells/ring_core.spice
.include cells/robustringclock.spice
.include benches/ibias_sink.spice
.include benches/harness.spice

* enabled from the start (benches/enabled_state.spice)
* one transient, vdd and en in 0.04 V steps every 3.3 us at vtune 0.65 V; each
* point settles (0.8 us for the first, 1.5 us after a step) and then has
* 1.8 us, room for ten cycles at 5.5 MHz, about 0.7 times the typical figure
* a supply step kicks the bias, which moves the frequency by up to 6 % for
* about 1.1 us at fast_hot, hence the long settling
* the corner sets process and temperature only, as vdd follows the staircase
vdd vdd 0 pwl(0 1.08 2.60u 1.08 2.61u 1.12 5.90u 1.12 5.91u 1.16 9.20u 1.16 9.21u 1.20
+ 12.50u 1.20 12.51u 1.24 15.80u 1.24 15.81u 1.28 19.10u 1.28 19.11u 1.32)
ven en_src 0 pwl(0 1.08 2.60u 1.08 2.61u 1.12 5.90u 1.12 5.91u 1.16 9.20u 1.16 9.21u 1.20
+ 12.50u 1.20 12.51u 1.24 15.80u 1.24 15.81u 1.28 19.10u 1.28 19.11u 1.32)
vref vref_src 0 0.3
vtune vtune_src 0 0.65
vb vb_src 0 1.0
xh vdd 0 en_src vref_src vtune_src vb_src clk harness
.include benches/enabled_state.spice

* clk and vdd go to clk.dat, and each point's window to the log, for
* scripts/sweep.tcl, which measures the frequency
.control
save v(clk) v(vdd)
tran 0.5n 22.4u
set wr_singlescale
set wr_vecnames
wrdata clk.dat v(clk) v(vdd)
compose vds values 1.08 1.12 1.16 1.20 1.24 1.28 1.32
compose starts values 0.8e-6 4.1e-6 7.4e-6 10.7e-6 14.0e-6 17.3e-6 20.6e-6
compose ends values 2.6e-6 5.9e-6 9.2e-6 12.5e-6 15.8e-6 19.1e-6 22.4e-6
let k = 0
while k < length(vds)
  let vd = vds[k]
  let ts = starts[k]
  let te = ends[k]
  echo "window file clk.dat vdd_v $&vd vtune_v 0.65 start_s $&ts end_s $&te cycles 10"
  let k = k + 1
end
echo "windows = $&k"
.endc
.end

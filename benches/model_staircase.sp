RobustRingClock model: staircase of vtune and vb, or one supply, for the model's tuning law
.include cells/robustringclock.spice
.include benches/ibias_sink.spice
.include benches/harness.spice

* the model bench writes its staircase or a supply run into the vdd, en,
* vtune and vb sources and the run's length into tran; en follows vdd
vdd vdd 0 {vdd}
ven en_src 0 {vdd}
vref vref_src 0 0.3
vtune vtune_src 0 0.65
vb vb_src 0 1.0
xh vdd 0 en_src vref_src vtune_src vb_src clk harness
.include benches/enabled_state.spice

.control
save v(clk)
* 0.5 ns steps at most; with 2 ns, ngspice now and then accepted a wrong
* point in which the reference detector's high-impedance nodes went 0.2 to
* 0.6 V below vss, and clk stopped for 1.6 us while the timers ran again,
* and with 1 ns it lost its time step on the en pin when the en latch
* switched at a clk edge (slow_cold, and typical with 10 fF on the pin)
tran 0.5n 1u
set wr_singlescale
set wr_vecnames
wrdata staircase.txt v(clk)
.endc
.end

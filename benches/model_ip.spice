* the IP as its Verilog-A model, for the model bench
.subckt robustringclock vdd vss en ibias vref vtune vb clk
nmodel vdd vss en ibias vref vtune vb clk robustringclock_fitted
.ends robustringclock

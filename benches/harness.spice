* bench harness: source impedances, reference sink and clock load around the top level
.subckt harness vdd vss en_src vref_src vtune_src vb_src clk pin_capacitance=1p

* controls through their source impedances
ren en_src en 1k
rvref vref_src vref 10k
rvtune vtune_src vtune 10k
rvb vb_src vb 10k

* the PMU's reference sink on ibias
xsink ibias vss ibias_sink pin_capacitance={pin_capacitance}

* supply current of the oscillator alone, the load buffer excluded
vmeas vdd vdd_ip 0
xdut vdd_ip vss en ibias vref vtune vb clk robustringclock

* clk load, one buffer input and wire
xload clk_buffered clk vdd vss sg13g2_buf_2
cwire clk vss 10f
.ends harness

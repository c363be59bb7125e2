RobustRingClock model record: clk for 2 ms with vb on a slow triangle, and its spectrum
.include benches/model_ip.spice
.include build/model_record/model_parameters.spice
.include benches/ibias_sink.spice

* the bench harness with the clk buffer's input and wire as a capacitor; with
* the buffer itself a 40 us piece took three times as long, about 33 minutes
* for the whole record
.subckt model_harness vdd vss en_src vref_src vtune_src vb_src clk
ren en_src en 1k
rvref vref_src vref 10k
rvtune vtune_src vtune 10k
rvb vb_src vb 10k
xsink ibias vss ibias_sink
xdut vdd vss en ibias vref vtune vb clk robustringclock
cload clk vss 15f
.ends model_harness

* two oscillators side by side, one with vb on a 31.25 kHz triangle of
* 0.1 V peak to peak around 1.0 V, as the spread-spectrum mode will move it,
* and one with vb held
vdd vdd 0 {vdd}
ven en_src 0 {vdd}
vref vref_src 0 0.3
vtune vtune_src 0 0.65
vbs vb_spread 0 pwl(0 0.95 16u 1.05 32u 0.95) r=0
vbh vb_held 0 1.0
xspread vdd 0 en_src vref_src vtune_src vb_spread clk_spread model_harness
xheld vdd 0 en_src vref_src vtune_src vb_held clk_held model_harness

.control
save v(clk_spread) v(clk_held)
* 2^20 points of 2 ns after two triangles, so the fft needs no padding
tran 2n 2.161152m 0.064m
linearize v(clk_spread) v(clk_held)
set wr_singlescale
set wr_vecnames
wrdata record_spread.txt v(clk_spread)
set specwindow=hann
fft v(clk_spread) v(clk_held)
let spread_db = db(v(clk_spread))
let held_db = db(v(clk_held))
wrdata spectrum.txt spread_db held_db
.endc
.end

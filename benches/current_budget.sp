RobustRingClock current_budget: supply current of each block at nominal controls
.include cells/ring_core.spice
.include benches/ibias_sink.spice

* the top level's blocks and wire loads as in cells/robustringclock.spice,
* each block fed through its own 0 V source
vdd vdd 0 {vdd}
vsup_enable vdd vdd_enable 0
vsup_ptat vdd vdd_ptat 0
vsup_ota vdd vdd_ota 0
vsup_core vdd vdd_core 0
vsup_buffer vdd vdd_buffer 0
vsup_input vdd vdd_input 0

xen vdd_enable 0 en pbias vref phase ena ena_n present run run_n clk_en clk_en_n power_down enable_control
xin vdd_input 0 power_down present vref ibias pbias pbias_t bias_input
xptat vdd_ptat 0 present power_down run pbias pbias_t bias_ptat
xota vdd_ota 0 power_down run run_n pbias vref vrep nbias pbias_t bias_ota
xcore vdd_core 0 power_down pbias pbias_t nbias vtune vb ringp ringn vrep pbias pbias_t ring_core
xbuf vdd_buffer 0 power_down pbias ringp ringn clk_en clk_en_n phase clk clock_buffer

cwb ibias 0 20f
cwl pbias vdd 20f
cwt pbias_t vdd 20f
cwp ringp 0 5f
cwn ringn 0 5f
cwe ena 0 10f
cwd power_down 0 10f
cwph phase 0 2f
cwin en 0 5f

* controls, reference sink and clk load as in benches/harness.spice
ven en_src 0 {vdd}
ren en_src en 1k
vref vref_src 0 0.3
rvref vref_src vref 10k
vtune vtune_src 0 0.65
rvtune vtune_src vtune 10k
vb vb_src 0 1.0
rvb vb_src vb 10k
xsink ibias 0 ibias_sink
xload clk_buffered clk vdd 0 sg13g2_buf_2
cwire clk 0 10f

* enabled state, as in benches/enabled_state.spice
.ic v(clk_en)=1.0 v(ringp)=0.3 v(ringn)=0
+ v(xcore.r1p)=0 v(xcore.r1n)=0.3
+ v(xcore.r2p)=0.3 v(xcore.r2n)=0
+ v(xcore.r3p)=0 v(xcore.r3n)=0.3

.control
save v(clk) v(vdd) i(vsup_enable) i(vsup_ptat) i(vsup_ota) i(vsup_core) i(vsup_buffer) i(vsup_input)
tran 0.5n 2.8u
let vmid = 0.5*v(vdd)[length(v(vdd))-1]

* ten whole clk cycles after 0.8 us of settling
meas tran t1 when v(clk)=vmid rise=1 td=0.8u
meas tran t11 when v(clk)=vmid rise=11 td=0.8u
let freq = 10e-6/(t11 - t1)
echo "freq_mhz = $&freq"
let total = 0
foreach block enable input ptat ota core buffer
  meas tran current avg i(vsup_$block) from=t1 to=t11
  let current_ua = 1e6*current
  let total = total + current_ua
  echo "{$block}_ua = $&current_ua"
end
let power = total*v(vdd)[length(v(vdd))-1]
echo "total_ua = $&total"
echo "total_uw = $&power"
.endc
.end

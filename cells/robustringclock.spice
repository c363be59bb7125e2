* RobustRingClock top level
.subckt robustringclock vdd vss en ibias vref vtune vb clk

xen vdd vss en ibias vref phase ena ena_n present run run_n clk_en clk_en_n enable_control

* the ptat loop's start kick waits for the reference-present signal, so that
* without a reference it does not run
xptat vdd vss present ena_n pbias_line pbias_t bias_ptat
xota vdd vss ena_n run run_n pbias_line vref vrep nbias pbias_t_line bias_ota
xcore vdd vss ena_n ibias pbias_t nbias vtune vb ringp ringn vrep pbias_line pbias_t_line ring_core
xbuf vdd vss ena_n pbias_line ringp ringn clk_en clk_en_n phase clk clock_buffer
xfilter vdd vss ena_n clk_en clk_en_n ibias pbias_t pbias_line pbias_t_line bias_filter

* estimated wire loads between blocks
cwb ibias vss 20f
cwt pbias_t vss 10f
cwl pbias_line vss 20f
cwlt pbias_t_line vss 10f
cwp ringp vss 5f
cwn ringn vss 5f
cwe ena vss 10f
cwen ena_n vss 10f
cwph phase vss 2f

* en pin wire; without it one mismatch sample of the duty_spread bench stalled
* ngspice's timestep on this gate-only node when the latches switched
cwin en vss 5f
.ends robustringclock

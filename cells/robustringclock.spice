* RobustRingClock top level
.subckt robustringclock vdd vss en ibias vref vtune vb clk

xen vdd vss en pbias vref phase ena ena_n present run run_n clk_en clk_en_n power_down enable_control

* the pin reaches the input diodes only through bias_input, so the tails'
* lines are the diodes' nodes themselves
xin vdd vss power_down present vref ibias pbias pbias_t bias_input

* the ptat loop's start kick waits for the reference-present signal, so that
* without a reference it does not run
xptat vdd vss present power_down run pbias pbias_t bias_ptat
xota vdd vss power_down run run_n pbias vref vrep nbias pbias_t bias_ota
xcore vdd vss power_down pbias pbias_t nbias vtune vb ringp ringn vrep pbias pbias_t ring_core
xbuf vdd vss power_down pbias ringp ringn clk_en clk_en_n phase clk clock_buffer

* estimated wire loads between blocks
* the tails' lines run under a vdd shield, since any capacitance to vss on
* them turns a supply step into an error of every tail current
cwb ibias vss 20f
cwl pbias vdd 20f
cwt pbias_t vdd 20f
cwp ringp vss 5f
cwn ringn vss 5f
cwe ena vss 10f
cwd power_down vss 10f
cwph phase vss 2f

* en pin wire; without it one mismatch sample of the duty_spread bench stalled
* ngspice's timestep on this gate-only node when the latches switched
cwin en vss 5f
.ends robustringclock

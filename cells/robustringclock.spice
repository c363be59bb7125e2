* RobustRingClock top level
.subckt robustringclock vdd vss en ibias vref vtune vb clk

xen vdd vss en ibias ena ena_n clk_en enable_control

* the ptat loop's start kick and the amplifier's output release wait for the
* reference-present signal, so that without a reference neither block runs
xptat vdd vss clk_en ena_n ibias pbias_t bias_ptat
xota vdd vss clk_en ena_n ibias vref vrep nbias bias_ota
xcore vdd vss ena_n ibias pbias_t nbias vtune vb ringp ringn vrep ring_core
xbuf vdd vss ena_n ibias ringp ringn clk_en clk clock_buffer

* estimated wire loads between blocks
cwb ibias vss 20f
cwt pbias_t vss 10f
cwp ringp vss 5f
cwn ringn vss 5f
cwe ena vss 10f
cwen ena_n vss 10f
.ends robustringclock

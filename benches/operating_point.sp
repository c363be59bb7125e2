RobustRingClock operating point: bias levels at the corner, on the schematic core
.include cells/ring_core.spice
.include cells/robustringclock.spice
.include benches/ibias_sink.spice
.include benches/harness.spice

* every run starts with all sources at zero and enables after their ramp,
* because the operating point of the disabled latches does not converge at
* every corner
vdd vdd 0 pwl(0 0 0.1u {vdd})
ven en_src 0 pwl(0 0 0.2u 0 0.201u {vdd})
vref vref_src 0 pwl(0 0 0.1u 0.3)
vtune vtune_src 0 pwl(0 0 0.1u 0.65)
vb vb_src 0 pwl(0 0 0.1u 1.0)
xh vdd 0 en_src vref_src vtune_src vb_src clk harness

.control
save v(clk) v(vdd) v(xh.ibias) v(xh.xdut.pbias) v(xh.xdut.pbias_t) v(xh.xdut.nbias) v(xh.xdut.vrep)
+ v(xh.xdut.xcore.vdds) v(xh.xdut.xcore.x1.cs) v(xh.xdut.xota.out) v(xh.xdut.xota.tail)
+ v(xh.xdut.xota.vdds) v(xh.xdut.ringp) v(xh.xdut.ringn)
+ @n.xh.xdut.xcore.x1.xtc1.nsg13_lv_pmos[ids] @n.xh.xdut.xcore.x1.xtp1.nsg13_lv_pmos[ids]

* levels averaged over whole cycles of the settled ring
tran 0.5n 5.5u
let vmid = 0.5*v(vdd)[length(v(vdd))-1]
meas tran tr1 when v(clk)=vmid rise=1 td=3.5u
meas tran tr11 when v(clk)=vmid rise=11 td=3.5u
let f1 = 10/(tr11 - tr1)
meas tran pbias avg v(xh.xdut.pbias) from=tr1 to=tr11
meas tran pin avg v(xh.ibias) from=tr1 to=tr11
meas tran pbias_t avg v(xh.xdut.pbias_t) from=tr1 to=tr11
meas tran nbias avg v(xh.xdut.nbias) from=tr1 to=tr11
meas tran vrep avg v(xh.xdut.vrep) from=tr1 to=tr11
meas tran vdds avg v(xh.xdut.xcore.vdds) from=tr1 to=tr11
meas tran cs_avg avg v(xh.xdut.xcore.x1.cs) from=tr1 to=tr11
meas tran cs_max max v(xh.xdut.xcore.x1.cs) from=tr1 to=tr11
meas tran ota_out avg v(xh.xdut.xota.out) from=tr1 to=tr11
meas tran ota_tail avg v(xh.xdut.xota.tail) from=tr1 to=tr11
meas tran ota_vdds avg v(xh.xdut.xota.vdds) from=tr1 to=tr11
meas tran ring_high max v(xh.xdut.ringp) from=tr1 to=tr11
meas tran ring_low min v(xh.xdut.ringp) from=tr1 to=tr11
meas tran unit_const avg @n.xh.xdut.xcore.x1.xtc1.nsg13_lv_pmos[ids] from=tr1 to=tr11
meas tran unit_ptat avg @n.xh.xdut.xcore.x1.xtp1.nsg13_lv_pmos[ids] from=tr1 to=tr11
let cell_current = 3*(abs(unit_const) + abs(unit_ptat))
let tail_vsd = vdds - cs_max
let ota_tail_vsd = ota_vdds - ota_tail
let stage_vsd = v(vdd)[length(v(vdd))-1] - nbias
let cell_ua = 1e6*cell_current
let f1_mhz = 1e-6*f1
echo "pbias_v = $&pbias"
echo "ibias_pin_v = $&pin"
echo "pbias_t_v = $&pbias_t"
echo "nbias_v = $&nbias"
echo "vrep_v = $&vrep"
echo "common_source_v = $&cs_avg"
echo "tail_vsd_min_v = $&tail_vsd"
echo "ota_out_v = $&ota_out"
echo "ota_tail_vsd_v = $&ota_tail_vsd"
echo "stage_vsd_v = $&stage_vsd"
echo "ring_high_v = $&ring_high"
echo "ring_low_v = $&ring_low"
echo "cell_current_ua = $&cell_ua"
echo "freq_mhz = $&f1_mhz"
.endc
.end

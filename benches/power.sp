RobustRingClock power: supply current over whole cycles at one vtune
.include cells/ring_core.spice
.include cells/robustringclock.spice
.include benches/ibias_sink.spice
.include benches/harness.spice

.param vtune_set=0.65
vdd vdd 0 {vdd}
ven en_src 0 pwl(0 0 20n 0 21n {vdd})
vref vref_src 0 0.3
vtune vtune_src 0 {vtune_set}
vb vb_src 0 1.0
xh vdd 0 en_src vref_src vtune_src vb_src clk harness

* bias nodes start near their typical operating point
.ic v(xh.ibias)=0.62 v(xh.xdut.pbias_t)=0.62 v(xh.xdut.nbias)=0.73

.control
save v(clk) v(vdd) i(v.xh.vmeas)
tran 0.5n 4u
let vmid = 0.5*v(vdd)[0]
meas tran tr1 when v(clk)=vmid rise=1 td=2u
meas tran tr11 when v(clk)=vmid rise=11 td=2u
meas tran supply avg i(v.xh.vmeas) from=tr1 to=tr11
let freq = 10e-6/(tr11 - tr1)
let supply_ua = 1e6*supply
let vsupply = v(vdd)[0]
echo "freq_mhz = $&freq"
echo "supply_ua = $&supply_ua"
echo "vdd_v = $&vsupply"
.endc
.end

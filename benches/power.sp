RobustRingClock power: supply current over whole cycles at one vtune
.include cells/ring_core.spice
.include cells/robustringclock.spice
.include benches/ibias_sink.spice
.include benches/harness.spice

.param vtune_set=0.65
* every run starts with all sources at zero and enables after their ramp,
* because the operating point of the disabled latches does not converge at
* every corner
vdd vdd 0 pwl(0 0 0.1u {vdd})
ven en_src 0 pwl(0 0 0.2u 0 0.201u {vdd})
vref vref_src 0 pwl(0 0 0.1u 0.3)
vtune vtune_src 0 pwl(0 0 0.1u {vtune_set})
vb vb_src 0 pwl(0 0 0.1u 1.0)
xh vdd 0 en_src vref_src vtune_src vb_src clk harness

.control
save v(clk) v(vdd) i(v.xh.vmeas)
tran 0.5n 5.5u
let vmid = 0.5*v(vdd)[length(v(vdd))-1]
meas tran tr1 when v(clk)=vmid rise=1 td=3.5u
meas tran tr11 when v(clk)=vmid rise=11 td=3.5u
meas tran supply avg i(v.xh.vmeas) from=tr1 to=tr11
let freq = 10e-6/(tr11 - tr1)
let supply_ua = 1e6*supply
let vsupply = v(vdd)[length(v(vdd))-1]
echo "freq_mhz = $&freq"
echo "supply_ua = $&supply_ua"
echo "vdd_v = $&vsupply"
.endc
.end

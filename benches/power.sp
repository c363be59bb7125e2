RobustRingClock power: supply current over whole cycles at one vtune
.include cells/ring_core.spice
.include cells/robustringclock.spice
.include benches/ibias_sink.spice
.include benches/harness.spice

.param vtune_set=0.65
* enabled from the start (benches/enabled_state.spice)
* 0.8 us to settle, then room for eleven rising edges at 6.5 MHz
vdd vdd 0 {vdd}
ven en_src 0 {vdd}
vref vref_src 0 0.3
vtune vtune_src 0 {vtune_set}
vb vb_src 0 1.0
xh vdd 0 en_src vref_src vtune_src vb_src clk harness
.include benches/enabled_state.spice

.control
save v(clk) v(vdd) i(v.xh.vmeas)
tran 0.5n 2.5u
let vmid = 0.5*v(vdd)[length(v(vdd))-1]
* a measurement that fails leaves its preset, which fails the window check
let tr1 = 0
let tr11 = 1
meas tran tr1 when v(clk)=vmid rise=1 td=0.8u
meas tran tr11 when v(clk)=vmid rise=11 td=0.8u
if tr11 < 2.5u
  meas tran supply avg i(v.xh.vmeas) from=tr1 to=tr11
  let freq = 10e-6/(tr11 - tr1)
  let supply_ua = 1e6*supply
  let vsupply = v(vdd)[length(v(vdd))-1]
  echo "freq_mhz = $&freq"
  echo "supply_ua = $&supply_ua"
  echo "vdd_v = $&vsupply"
else
  echo "ten cycles did not end within the run"
  echo "freq_mhz = none"
end
.endc
.end

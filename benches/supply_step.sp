RobustRingClock supply_step: clk periods through supply steps and ripple, against DC-started periods
.include cells/ring_core.spice
.include cells/robustringclock.spice
.include benches/ibias_sink.spice
.include benches/harness.spice

* capacitance on the ibias pin, in pF
.param pin_pf=1
.csparam pin_capacitance_pf={pin_pf} nominal_supply={vdd}

* the sequence runs around the mid-range supply {vdd}, which the rows set to
* 1.20 V at every corner while the corner sets process, temperature and
* passives, so that the steps span the whole range
* {vdd} to settle, then steps of 120 mV in 10 ns: down to 1.08, up to 1.20,
* up to 1.32, down to 1.20, each held 2.5 us, then 50 mV peak to peak at
* 1 MHz around 1.20 V for 2.5 us
vstep vstep 0 pwl(0 {vdd} 1.2u {vdd} 1.21u {vdd-0.12} 3.7u {vdd-0.12} 3.71u {vdd}
+ 6.2u {vdd} 6.21u {vdd+0.12} 8.7u {vdd+0.12} 8.71u {vdd})
vripple vdd vstep sin(0 25m 1meg 11.2u)

* segment marker for scripts/supply_step.tcl, not part of the circuit:
* 0 settling, 1 to 4 the steps, -1 the ripple
vseg seg 0 pwl(0 0 1.2u 0 1.201u 1 3.7u 1 3.701u 2 6.2u 2 6.201u 3
+ 8.7u 3 8.701u 4 11.2u 4 11.201u -1)

* en follows the supply, as a logic high from the same rail would
vref vref_src 0 0.3
vtune vtune_src 0 0.65
vb vb_src 0 1.0
xh vdd 0 vdd vref_src vtune_src vb_src clk harness pin_capacitance={pin_pf*1e-12}
.include benches/enabled_state.spice

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(vdd) v(seg)
echo "$&pin_capacitance_pf" > supply_step_pin_pf
set nominal = "$&nominal_supply"

* step sequence
* a 1 ns step gives both figures within 0.05 points of a 0.5 ns one (typical)
tran 1n 13.7u
wrdata supply_step v(clk) v(vdd) v(seg)

* DC-started references at the sequence's three supplies, with no ripple
alter @vripple[sin] = [ 0 0 1meg 0 ]
foreach offset -0.12 0 0.12
  let supply = $nominal + $offset
  set supply = "$&supply"
  alter @vstep[pwl] = [ 0 $supply 1u $supply ]
  tran 1n 2u
  wrdata supply_step_dc_$offset v(clk) v(vdd)
end
.endc
.end

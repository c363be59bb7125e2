RobustRingClock startup: cycles and clean clk from enable, from a supply ramp and through an en fall swept over a clk period
.include cells/ring_core.spice
.include cells/robustringclock.spice
.include benches/ibias_sink.spice
.include benches/harness.spice

* ramp=0: vdd rises in 0.1 us with en low, en edge at 0.5 us
* ramp=1: 5 us supply ramp with en tied high
* every run but the DC-started ones starts from zero supply, whose operating
* point is trivial, so the en edge meets the disabled state as the circuit
* reaches it
.param ramp=0 dcstart=0
.csparam supply={vdd}
vdd vdd 0 pwl(0 0 {ramp > 0.5 ? 5u : 0.1u} {vdd})
ven en_src 0 pwl(0 0 {ramp > 0.5 ? 4.999u : 0.5u} {ramp*vdd*0.9998} {ramp > 0.5 ? 5u : 0.501u} {vdd})
vref vref_src 0 0.3
vtune vtune_src 0 0.65
vb vb_src 0 1.0
xh vdd 0 en_src vref_src vtune_src vb_src clk harness
.include benches/dc_start.spice

.control
set wr_singlescale
set wr_vecnames
set vhigh = "$&supply"
save v(clk) v(en_src) v(vdd) v(xh.xdut.ringp) v(xh.xdut.ringn)
save v(xh.ibias) v(xh.xdut.pbias_t) v(xh.xdut.nbias) v(xh.xdut.vrep) v(xh.xdut.xota.out) v(xh.xdut.xota.vdds) v(xh.xdut.xen.det)

* DC-started references, enabled at constant supply
* a 1 ns step gives every figure within 0.05 points of a 0.5 ns one (typical)
alterparam dcstart=1
reset
foreach vt 0.3 0.65
  alter vtune dc=$vt
  alter @vdd[pwl] = [ 0 $vhigh 1u $vhigh ]
  alter @ven[pwl] = [ 0 $vhigh 1u $vhigh ]
  tran 1n 2u
  wrdata startup_dc_$vt v(clk) v(en_src) v(vdd) v(xh.xdut.ringp) v(xh.xdut.ringn)
end

* en fall swept over one clk period at vtune 0.65 V, from the enabled state
* the edges come from a run at the sweep's own step, which each position's
* run repeats up to its fall; en falls within 1 ns, centred on the position
* 0.25 ns steps, since at 0.5 ns four of the twelve runs stopped on a
* timestep too small as go fell (typical)
tran 0.25n 1.2u
let vmid = 0.5*$vhigh
meas tran first_rise when v(clk)=vmid rise=1 td=0.8u
set after = "$&first_rise"
meas tran first_fall when v(clk)=vmid fall=1 td=$after
set after = "$&first_fall"
meas tran next_rise when v(clk)=vmid rise=1 td=$after
let falls = vector(12)
let falls[0] = first_rise + 1n
let falls[1] = first_rise + 10n
let falls[2] = 0.5*(first_rise + first_fall)
let falls[3] = first_fall - 2n
let falls[4] = first_fall + 2n
let falls[5] = 0.5*(first_fall + next_rise)
let falls[6] = next_rise - 20n
let falls[7] = next_rise - 10n
let falls[8] = next_rise - 5n
let falls[9] = next_rise - 3n
let falls[10] = next_rise - 2n
let falls[11] = next_rise - 1n
set settled = $curplot
foreach position 1 2 3 4 5 6 7 8 9 10 11 12
  setplot $settled
  let fall_begin = falls[$position - 1] - 0.5n
  let fall_end = fall_begin + 1n
  let stop_at = fall_begin + 0.5u
  set fall_begin = "$&fall_begin"
  set fall_end = "$&fall_end"
  set stop_at = "$&stop_at"
  alter @ven[pwl] = [ 0 $vhigh $fall_begin $vhigh $fall_end 0 ]
  tran 0.25n $stop_at
  wrdata startup_enfall_0.65_$position v(clk) v(en_src) v(vdd) v(xh.xdut.ringp) v(xh.xdut.ringn)
end
alterparam dcstart=0
reset

* enable edge; each run lasts more than 4 us beyond a count of 20 cycles of
* 125 ns, so that the settling figure has its window
foreach vt 0.3 0.65
  alter vtune dc=$vt
  tran 1n 7.5u
  wrdata startup_enable_$vt v(clk) v(en_src) v(vdd) v(xh.xdut.ringp) v(xh.xdut.ringn)
end

* bias nodes 10 ns before en, against their parked values: pbias, pbias_t,
* nbias and det on vss, the amplifier output on its open switched supply
meas tran pbias_parked find v(xh.ibias) at=0.49u
meas tran pbias_t_parked find v(xh.xdut.pbias_t) at=0.49u
meas tran nbias_parked find v(xh.xdut.nbias) at=0.49u
meas tran vrep_parked find v(xh.xdut.vrep) at=0.49u
meas tran det_parked find v(xh.xdut.xen.det) at=0.49u
meas tran out_parked find v(xh.xdut.xota.out) at=0.49u
meas tran out_supply find v(xh.xdut.xota.vdds) at=0.49u
let out_from_supply = out_parked - out_supply
echo "parked_pbias_v = $&pbias_parked"
echo "parked_pbias_t_v = $&pbias_t_parked"
echo "parked_nbias_v = $&nbias_parked"
echo "parked_vrep_v = $&vrep_parked"
echo "parked_det_v = $&det_parked"
echo "parked_ota_out_from_supply_v = $&out_from_supply"

* 5 us supply ramp with en tied high; each run lasts 8 us beyond the ramp,
* more than 4 us beyond a count of 20 cycles of 125 ns
alterparam ramp=1
reset
foreach vt 0.3 0.65
  alter vtune dc=$vt
  tran 1n 13u
  wrdata startup_ramp_$vt v(clk) v(en_src) v(vdd) v(xh.xdut.ringp) v(xh.xdut.ringn)
end

* supply current with en high, ibias present and vref at 0 V, from zero
* supply as in the enable runs; the run lasts until the current is steady,
* and the average of its last microsecond is compared with the one before
alterparam ramp=0
reset
alter vtune dc=0.65
alter vref dc=0
save i(v.xh.vmeas)
tran 1n 10.5u
meas tran novref_early avg i(v.xh.vmeas) from=8.5u to=9.5u
meas tran novref avg i(v.xh.vmeas) from=9.5u to=10.5u
let novref_ua = 1e6*novref
let novref_drift = 100*(novref - novref_early)/novref
echo "novref_supply_ua = $&novref_ua"
echo "novref_supply_drift_pct = $&novref_drift"
.endc
.end

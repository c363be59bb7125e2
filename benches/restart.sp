RobustRingClock restart: clk through a lost reference, and the supply current and clk with en low or a reference missing
.include cells/ring_core.spice
.include cells/robustringclock.spice
.include benches/ibias_sink.spice
.include benches/harness.spice

* the runs from a running clock start from the enabled state at constant
* supply (dcstart=1); the others start from zero supply with en low, and en
* rises at 0.5 us
.param dcstart=0
.csparam supply={vdd}
vdd vdd 0 pwl(0 0 0.1u {vdd})
ven en_src 0 pwl(0 0 0.5u 0 0.501u {vdd})
vref vref_src 0 0.3
vtune vtune_src 0 0.65
vb vb_src 0 1.0
xh vdd 0 en_src vref_src vtune_src vb_src clk harness
.include benches/dc_start.spice

* event marker for scripts/startup_cycles.tcl, not part of the circuit: it
* rises at the vref step and at the return of ibias
vevent event 0 0

.control
set wr_singlescale
set wr_vecnames
set vhigh = "$&supply"
save v(clk) v(en_src) v(vdd) v(xh.xdut.ringp) v(xh.xdut.ringn) v(event) i(v.xh.vmeas)

* DC-started reference, enabled at constant supply
* 0.5 ns steps, since a pulse cut by a lost reference is a few ns wide
alterparam dcstart=1
reset
alter @vdd[pwl] = [ 0 $vhigh 1u $vhigh ]
alter @ven[pwl] = [ 0 $vhigh 1u $vhigh ]
tran 0.5n 2u
wrdata startup_dc_0.65 v(clk) v(en_src) v(vdd) v(xh.xdut.ringp) v(xh.xdut.ringn)

* vref from 0.3 to 0 V in 10 ns while clk runs
alter @vref[pwl] = [ 0 0.3 0.6u 0.3 0.61u 0 ]
alter @vevent[pwl] = [ 0 0 0.6u 0 0.61u 1 ]
tran 0.5n 3u
wrdata startup_vrefstep_0.65 v(clk) v(en_src) v(vdd) v(xh.xdut.ringp) v(xh.xdut.ringn) v(event)
alter @vref[pwl] = [ 0 0.3 1u 0.3 ]

* the sink's reference off for 3 us while clk runs; the run lasts more than
* 4 us beyond a count of 20 cycles of 125 ns from the return
alter @i.xh.xsink.iref[pwl] = [ 0 1u 0.4u 1u 0.41u 0 3.4u 0 3.41u 1u ]
alter @i.xh.xsink.ibc[pwl] = [ 0 1u 0.4u 1u 0.41u 0 3.4u 0 3.41u 1u ]
alter @vevent[pwl] = [ 0 0 3.4u 0 3.41u 1 ]
tran 0.5n 11u
wrdata startup_ibias_0.65 v(clk) v(en_src) v(vdd) v(xh.xdut.ringp) v(xh.xdut.ringn) v(event)

* the runs from zero supply
alterparam dcstart=0
reset

* supply current with en held low, from a transient since a failed
* operating point would silently become one
alter @ven[pwl] = [ 0 0 2u 0 ]
tran 1n 2u
meas tran idle avg i(v.xh.vmeas) from=1u to=2u
let disabled_ua = 1e6*idle
echo "disabled_ua = $&disabled_ua"

* en high with no reference current, then with vref at 0 V: clk stays low
alter @ven[pwl] = [ 0 0 0.5u 0 0.501u $vhigh ]
alter @i.xh.xsink.iref[dc] = 0
alter @i.xh.xsink.ibc[dc] = 0
tran 1n 4u
wrdata startup_noibias_0.65 v(clk) v(en_src) v(vdd) v(xh.xdut.ringp) v(xh.xdut.ringn)
meas tran noref avg i(v.xh.vmeas) from=2u to=3u
let noref_ua = 1e6*noref
echo "noref_supply_ua = $&noref_ua"
alter @i.xh.xsink.iref[dc] = 1u
alter @i.xh.xsink.ibc[dc] = 1u
alter vref dc=0
tran 1n 4u
wrdata startup_novref_0.65 v(clk) v(en_src) v(vdd) v(xh.xdut.ringp) v(xh.xdut.ringn)
.endc
.end

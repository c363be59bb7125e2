RobustRingClock startup: cycles from enable and from a supply ramp to a settled full-swing clock
.include cells/ring_core.spice
.include cells/robustringclock.spice
.include benches/ibias_sink.spice
.include benches/harness.spice

* ramp=0: en edge at 100 ns on a steady supply; ramp=1: 5 us supply ramp with en tied high
.param ramp=0 enable_at=100n
vdd vdd 0 pwl(0 {vdd*(1-ramp)} 5u {vdd})
ven en_src 0 pwl(0 0 {ramp > 0.5 ? 4.999u : enable_at} {ramp*vdd*0.9998} {ramp > 0.5 ? 5u : enable_at+1n} {vdd})
vref vref_src 0 0.3
vtune vtune_src 0 0.65
vb vb_src 0 1.0
xh vdd 0 en_src vref_src vtune_src vb_src clk harness

* no .ic here: every node starts from the disabled state or from zero supply
.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(en_src) v(vdd) v(xh.xdut.ringp) v(xh.xdut.ringn) i(v.xh.vmeas)

* enable edge at 100 ns
foreach vt 0.3 0.65
  alter vtune dc=$vt
  tran 0.5n 8u
  wrdata startup_enable_$vt v(clk) v(en_src) v(vdd) v(xh.xdut.ringp) v(xh.xdut.ringn)
end

* supply current with en held low, from a transient since a failed
* operating point would silently become one
alterparam enable_at=1
reset
tran 1n 2u
meas tran idle avg i(v.xh.vmeas) from=1u to=2u
let disabled_ua = 1e6*idle
echo "disabled_ua = $&disabled_ua"

* en high with no reference current: clk must stay low
alterparam enable_at=100n
reset
alter @i.xh.xsink.iref[dc] = 0
alter @i.xh.xsink.ibc[dc] = 0
tran 1n 3u
meas tran clkpeak max v(clk) from=1u to=3u
meas tran noref avg i(v.xh.vmeas) from=2u to=3u
let noref_ua = 1e6*noref
echo "clk_noref_v = $&clkpeak"
echo "noref_supply_ua = $&noref_ua"
alter @i.xh.xsink.iref[dc] = 1u
alter @i.xh.xsink.ibc[dc] = 1u

* 5 us supply ramp with en tied high
alterparam ramp=1
reset
foreach vt 0.3 0.65
  alter vtune dc=$vt
  tran 0.5n 13u
  wrdata startup_ramp_$vt v(clk) v(en_src) v(vdd) v(xh.xdut.ringp) v(xh.xdut.ringn)
end
.endc
.end

Behavioural model
=================

model/robustringclock.va is a Verilog-A model of the whole oscillator with
the IP's pins, compiled by OpenVAF (`make model`) and loaded by ngspice
through the sign-off configuration. It integrates the phase of the clock and
drives clk as a smooth function of that phase, so it contains no events
(cross, timer, transition, idtmod and absdelay are not used). It is meant
for records that are too long for the transistors, such as a spectrum under
modulation of vb.

Equations
---------

The phase is held in cycles on an internal node::

    dphi/dt = run / T
    T       = (t0 + t1 v + t2 / (1 + exp(-(v - vc) / w))) (1 + kd (vdd - vdd0))
    v       = vtune - kb (vb - vb0)
    clk     = vdd run (1 + tanh(30 sin(2 pi phi))) / 2

The logistic term is the varactors' change from depletion to inversion as
vtune rises, t0 and t1 hold the fixed capacitance and the slow change of the
loads with vtune, kb moves the varactor step with the well bias and kd is
the supply pushing. run is the product of smooth steps on en (at vdd / 2),
on the ibias pin (the input diode conducting) and on vref (above 0.15 V),
so clk stays low while disabled or while a reference is missing. The ibias
pin loads the reference sink as a square-law diode of about 0.55 V at
1 uA, and the supply draws a fixed 14.2 uA while running (the power bench's
figure at typical) and 10 nA while disabled. The output has 500 Ohm of
source resistance, and its edges last about 2 % of a period.

The model does not hold the start-up and its qualified first cycles, the
duty error of the clock buffer (its duty is exactly 50 %), noise, or the
frequency's dependence on vref, ibias and temperature beyond the corner at
which it was fitted.

Fit and comparison
------------------

The model bench (`model/bench.tcl`, bench model of
signoff/robustringclock.toml) runs at every corner. Its transistor runs are
the whole oscillator, with the ring core extracted and every other block a
schematic, in the bench harness of benches/model_staircase.sp. Every run
measures the frequency over the whole cycles between the first and last
rising edge of clk at vdd / 2 in a window (model/measure.tcl).

The tuning law comes from one staircase transient at the corner's supply,
in which vtune steps from 0.30 to 1.00 V in 0.05 V steps and vb then takes
0.9 and 1.1 V at vtune 0.65 V. Each step settles for 0.2 to 0.8 us and then
needs at least four rising edges in its window.

The supply coefficient comes from five further runs at vtune 0.65 V and vb
1.0 V, one at each of 1.08, 1.14, 1.20, 1.26 and 1.32 V. Each run starts
from the enabled operating point at its own supply and holds that supply,
because a supply step kicks the bias lines and moves the frequency for
about 1.1 us, and at the low end it can restart the enable sequence. The
frequency is taken from 1.2 us to 2.53 us, which holds at least four rising
edges in each half at 6 MHz. The bench fails unless the frequencies of the
two halves agree within 0.05 %, so that a run still settling gives no
figure. kd therefore depends on the settled circuit only, not on how the
bias lines follow a supply step.

The period law is fitted to the vtune points 0.30, 0.40, 0.50, 0.60, 0.65,
0.70, 0.80, 0.90 and 1.00 V by least squares (model/fit.tcl). t0, t1 and t2
are solved exactly for every vc and w of a grid (5 mV and 2.5 mV steps), and
the pair with the least squared error is kept. kb is fitted by least squares
to the vb points against the measured period at 0.65 V. kd is the slope
over the intercept at vdd0 of the least-squares line of the period against
the supply through the five settled points, so it does not depend on the
staircase's own period at 0.65 V. The parameters are written as a .model
card, and the model runs over the same staircase and the same supply runs
in the same bench harness, with the same measurement.

The bench prints these figures:

========================== ==================================================
Figure                     Definition
========================== ==================================================
error_pct                  largest frequency error of the model at the six
                           vtune points that the fit did not use (0.35,
                           0.45, 0.55, 0.75, 0.85 and 0.95 V)
kvco_ratio                 largest over smallest magnitude of df/dvtune of
                           the fitted law from 0.3 to 1.0 V
vb_gain_pct                frequency moved by vb from 0.9 to 1.1 V, share of
                           the frequency at 1.0 V (transistors)
model_pushing_pct          highest less lowest frequency of the fitted law at
                           1.08, 1.20 and 1.32 V, share of the frequency at
                           1.20 V, as the supply bench defines supply_pushing
transistor_pushing_pct     the same from the transistors' settled supply runs
pushing_difference_pct     model_pushing_pct less transistor_pushing_pct, in
                           points
========================== ==================================================

model_agreement (at most 3 %) holds error_pct. The own row vb_tuning (at
least 2 %) holds vb_gain_pct, since the spread-spectrum mode will move vb.
The own row model_pushing holds pushing_difference_pct within 0.5 points
either way. Note that both pushing figures use the supply bench's three
supplies while kd is fitted over five, and the law is linear in the period,
so the difference shows how far the transistors' settled frequency departs
from that form over the range. The kd first taken 0.4 us after a 0.6 us
supply ramp (-0.090 1/V at typical) gives 2.16 % of pushing from the law,
1.11 points above the transistors' 1.051 %, so this row rejects it (design
note "Model supply coefficient taken on a transient").

The maximum time step is 1 ns. At 2 ns ngspice now and then accepted a
wrong point in which the reference detector's high-impedance nodes went 0.2
to 0.6 V below vss, and clk stopped for 1.6 us while the timers ran again.
At 0.5 ns the frequencies are 0.1 to 0.5 % higher than at 2 ns (typical,
same staircase), and the model is fitted and judged on one time step.

Results
-------

Every figure below is from one run of ``signoff sim
signoff/robustringclock.toml model --corner CORNER --samples 0 -j 1`` at each
corner (schematic blocks with the extracted core, and the model):

========== ========= ========== =========== ===== ====== ===== ========
Corner     error_pct kvco_ratio vb_gain_pct vc V  w mV   kb    kd 1/V
========== ========= ========== =========== ===== ====== ===== ========
typical    1.263     6037       9.96        0.715 62.5   0.205 -0.0437
slow_cold  1.225     3334       6.59        0.765 55.0   0.207 -0.0447
fast_hot   1.234     62.3       8.25        0.650 67.5   0.178 -0.0554
========== ========= ========== =========== ===== ====== ===== ========

========== ================= ====================== ====================== ========
Corner     model_pushing_pct transistor_pushing_pct pushing_difference_pct CPU time
========== ================= ====================== ====================== ========
typical    1.049             1.051                  -0.001                 4.3 min
slow_cold  1.080             1.079                  0.001                  4.7 min
fast_hot   1.320             1.335                  -0.015                 3.8 min
========== ================= ====================== ====================== ========

The two halves of every supply window agreed within 0.006 % (fast_hot,
1.08 V), and within 0.001 % at typical and slow_cold, against the bench's
0.05 %. The
transistors' pushing agrees with the supply bench's own supply_pushing
figures in the sign-off table (1.05, 1.08 and 1.34 % at the three corners).

model_agreement (at most 3 %) is met at every corner. The stretch row
kvco_ratio (below 2) is missed by far, because the varactors' step is
narrow against the vtune range: the law is nearly flat from 0.3 to 0.5 V
and from 0.9 to 1.0 V, and its gain near 0.7 V is about 21 MHz/V at
typical. The same step is the cause of the temperature_span miss (see
the notes in doc/notes/).

The planted fault tests/faults/varactor_well_on_vdd.patch ties the
varactors' n-well to vdd instead of vb, as a PMOS body usually is. On a
patched copy the model bench gave vb_gain_pct 0.192 % at typical, so
vb_tuning fails; the sign-off run plants it at every corner. In the same
run the wells followed the supply, the transistors' pushing rose to
10.21 % and the fitted law's to 10.29 %, and model_pushing held at
0.081 points.

Long record
-----------

`make model-record` fits the law at typical with the model bench, then runs
two models for 2.1 ms in the bench harness (benches/model_record.sp): one
with vb on a 31.25 kHz triangle of 0.1 V peak to peak around 1.0 V and one
with vb held, at vtune 0.65 V. The clock's spectrum (Hann window, 477 Hz
bins) near the fundamental is written to doc/results/model_spectrum.csv as
200 max-hold bins in dB below the held record's largest line.

The record was made by the two steps of the target, run one after the
other on 2026-12-26: the model bench at typical (the fit of the table
above), then ``signoff sim scripts/model_record.toml model_record --corner
typical``, which took 12 minutes. The clk load of the record is a 15 fF
capacitor in place of the bench's buffer, since the buffer's fast inner
edges tripled the number of time steps.

============================================= =========
Figure (model, typical, vtune 0.65 V)         Value
============================================= =========
frequency with vb held                        8.167 MHz
frequency swing on the triangle, each way     2.47 %
largest line lowered by the triangle          8.5 dB
============================================= =========

The swing is taken over groups of eight cycles, because the clk edges of a
record sampled every 2 ns move by up to 0.7 % from one cycle to the next.
The lowering is less than the 11 dB that an even spread of 2 x 2.47 % into
31.25 kHz lines would give. The lines are not even: the largest (8.5 dB
below the held line) lie near the held frequency, and the spectrum falls
off over about 0.15 MHz at each end of the swing, as the plot shows.

.. image:: plots/model_spectrum.png

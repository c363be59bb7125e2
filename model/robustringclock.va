// RobustRingClock behavioural model: a phase integrator.
//
//   dphi/dt = f(vtune, vb, vdd)                    phase in cycles
//   1/f     = (t0 + t1 v + t2 / (1 + exp(-(v - vc)/w))) (1 + kd (vdd - vdd0))
//   v       = vtune - kb (vb - vb0)
//   clk     = vdd run (1 + tanh(sharpness sin(2 pi phi))) / 2
//
// run is en, the reference current and vref, each through a smooth step.
// The law's parameters are fitted at each corner by the model bench.

`include "constants.vams"
`include "disciplines.vams"

module robustringclock_model(vdd, vss, en, ibias, vref, vtune, vb, clk);
    inout vdd, vss, en, ibias, vref, vtune, vb, clk;
    electrical vdd, vss, en, ibias, vref, vtune, vb, clk;
    electrical phase;

    // tuning law
    parameter real t0 = 100e-9;
    parameter real t1 = 0.0;
    parameter real t2 = 90e-9;
    parameter real vc = 0.7 from (0:inf);
    parameter real w = 0.06 from (0:inf);
    parameter real kb = 0.2;
    parameter real vb0 = 1.0;
    parameter real kd = 0.0;
    parameter real vdd0 = 1.2 from (0:inf);

    // pins
    parameter real sharpness = 30.0 from (0:inf);
    parameter real rout = 500.0 from (0:inf);
    parameter real supply_current = 14.2e-6 from [0:inf);
    parameter real leakage = 0.01e-6 from [0:inf);
    parameter real diode_vt = 0.35;
    parameter real diode_beta = 25e-6 from (0:inf);
    parameter real diode_smoothing = 0.02 from (0:inf);
    parameter real reference_vt = 0.45;
    parameter real vref_least = 0.15;
    parameter real step_width = 0.02 from (0:inf);

    // scale of the phase node's charge, to keep its currents near the others
    parameter real phase_scale = 1e-12 from (0:inf);

    real v, period, frequency, enabled, present, run, overdrive, diode;

    analog begin
        enabled = 0.5 * (1.0 + tanh((V(en, vss) - 0.5 * V(vdd, vss)) / step_width));

        // input diode on ibias, switched with en; the reference counts as
        // present once the sink pulls the pin a little below the diode's
        // threshold
        overdrive = diode_smoothing * ln(1.0 + exp((V(vdd, ibias) - diode_vt) / diode_smoothing));
        diode = enabled * diode_beta * overdrive * overdrive;
        present = 0.5 * (1.0 + tanh((V(vdd, ibias) - reference_vt) / step_width))
            * 0.5 * (1.0 + tanh((V(vref, vss) - vref_least) / step_width));
        run = enabled * present;

        v = V(vtune, vss) - kb * (V(vb, vss) - vb0);
        period = (t0 + t1 * v + t2 / (1.0 + exp(-(v - vc) / w))) * (1.0 + kd * (V(vdd, vss) - vdd0));
        frequency = run / period;

        // the phase starts at zero: a conductance holds it there in the
        // operating point, where the integrator alone is singular
        I(phase) <+ phase_scale * ddt(V(phase));
        I(phase) <+ -phase_scale * frequency;
        if ($abstime <= 0.0)
            I(phase) <+ phase_scale * 1e9 * V(phase);

        I(clk, vss) <+ (V(clk, vss) - V(vdd, vss) * run * 0.5 * (1.0 + tanh(sharpness * sin(2.0 * `M_PI * V(phase))))) / rout;
        I(vdd, ibias) <+ diode;
        I(vdd, vss) <+ leakage + run * supply_current;
    end
endmodule

// Behavioural model of the latched charge pump

// Ports and levels follow cells/pump.spice. irolatch/veriloga.py compiles this
// file with OpenVAF into build/veriloga/pump.osdi, and views/pump_tt27.spice
// holds the parameters fitted at tt 27 C. Load it in ngspice with
// `pre_osdi build/veriloga/pump.osdi` in the .control block, which loads the
// model before the netlist is parsed, and call it as an N device:
//     Npump vin vout stop clkout 0 pump_tt27
//
// The output follows eq. (1), Section 2.1, of the reference paper of
// doc/sizing.rst, as output() of irolatch/sizing.py writes it, with a
// calibration factor on each term:
//     Voc  = VIN + kvoc N VIN C / (C + Cp)
//     Rout = krout N / (2 f (C + Cp))
// The clock is the ring's, a weak-inversion rate that rises exponentially
// with VIN, fitted at 0.30 V and 0.40 V:
//     f = fclk exp((VIN - vref) / vslope)
// From a start at zero the open-circuit level reaches the output through three
// equal lags of settle_periods clock periods each, one for each stage, so that
// the output first lags and then rises, as the extracted pump's does.
//
// OpenVAF-reloaded compiles transition() as a first-order lag whose time
// constant is the rise time, and its idtmod() jumped to 2e9 at the first wrap
// in a scratch run. So the edges of CLKOUT are exponential with time constant
// tedge, and the clock phase is a plain idt() that runs only while the pump runs.

`include "disciplines.vams"
`include "constants.vams"

module pump(VIN, VOUT, STOP, CLKOUT, VSS);
    inout VIN, VOUT, STOP, CLKOUT, VSS;
    electrical VIN, VOUT, STOP, CLKOUT, VSS;
    electrical stage1, stage2, stage3, wake;

    // Pump, from the sizing
    parameter real cpump = 1.358e-12 from (0:inf);      // F, pumping capacitor of one node
    parameter real cpar = 57.56e-15 from [0:inf);       // F, parasitic of one node
    parameter real kvoc = 1.0 from (0:inf);             // calibration of the lift
    parameter real krout = 1.0 from (0:inf);            // calibration of the output resistance

    // Clock
    parameter real fclk = 6.0e6 from (0:inf);           // Hz, clock at vref
    parameter real vref = 0.40 from (0:inf);            // V
    parameter real vslope = 0.05 from (0:inf);          // V, VIN step that multiplies f by e
    parameter real vmin = 0.20 from (0:inf);            // V, lowest VIN at which the ring runs
    parameter real tedge = 1.0e-9 from (0:inf);         // s, CLKOUT edge time constant

    // Start-up
    parameter real delay = 0.1e-6 from (0:inf);         // s, from VIN above vmin to the first clock
    parameter real settle_periods = 6.0 from (0:inf);   // clock periods of each stage lag
    parameter real hold = 1.0e-3 from (0:inf);          // s, stage lag tracking VOUT while parked

    // Input current and leakage
    parameter real csw = 2.0e-12 from [0:inf);          // F, switched capacitance of clock and pump
    parameter real ileak = 0.0 from [0:inf);            // A, VIN to VSS at vref, at all times
    parameter real rleak = 1.0e12 from (0:inf);         // ohm, VOUT to VSS at all times
    parameter real rclock = 1.0e3 from (0:inf);         // ohm, CLKOUT driver

    localparam integer stages = 3;
    // Scale the internal lag nodes to currents near a microampere
    localparam real scale = 1.0e-12;
    localparam real reset = 1.0e-9;                     // s, wake timer reset after VIN falls

    real vin, f, climb, voc, gout, ready, running, on, rate, track, phase, high, level, iout;

    analog begin
        vin = V(VIN, VSS);

        // Set the ring's clock
        f = fclk * exp(min((vin - vref) / vslope, 40.0));

        // Time the start-up from VIN's rise above vmin
        // Climb the wake level at 1 / delay and stop it at 1.5, so that it has a
        // single operating point. Reset it within nanoseconds when VIN falls.
        if (vin > vmin)
            climb = min(1.0 / delay, (1.5 - V(wake)) / reset);
        else
            climb = -V(wake) / reset;
        I(wake) <+ scale * (ddt(V(wake)) - climb);
        ready = V(wake) >= 1.0 ? 1.0 : 0.0;

        // Run while ready and STOP is below VIN / 2
        running = (ready > 0.5 && vin > vmin && V(STOP, VSS) < vin / 2) ? 1.0 : 0.0;
        on = transition(running, 0, tedge);

        // Take the lift and output resistance of eq. (1)
        voc = vin + kvoc * stages * vin * cpump / (cpump + cpar);
        gout = 2 * f * (cpump + cpar) / (krout * stages);

        // Carry the open-circuit level through the stage lags
        rate = on * f / settle_periods;
        track = (1 - on) / hold;
        I(stage1) <+ scale * (ddt(V(stage1)) - rate * (voc - V(stage1)) - track * (V(VOUT, VSS) - V(stage1)));
        I(stage2) <+ scale * (ddt(V(stage2)) - rate * (V(stage1) - V(stage2)) - track * (V(VOUT, VSS) - V(stage2)));
        I(stage3) <+ scale * (ddt(V(stage3)) - rate * (V(stage2) - V(stage3)) - track * (V(VOUT, VSS) - V(stage3)));

        // Deliver the Thevenin current
        iout = on * gout * (V(stage3) - V(VOUT, VSS));
        I(VOUT, VSS) <+ -iout + V(VOUT, VSS) / rleak;

        // Draw the input current
        I(VIN, VSS) <+ (stages + 1) * iout + on * csw * vin * f + ileak * vin / vref;

        // Drive CLKOUT from the phase
        // Park it high, as the extracted pump's CLKOUT buffer does, since STOP
        // holds the ring's node R1 at VIN. Hold it low before the ring starts.
        phase = idt(running * f, 0.0);
        if (V(STOP, VSS) >= vin / 2)
            high = 1.0;
        else if (running > 0.5)
            high = sin(2 * `M_PI * phase) >= 0 ? 1.0 : 0.0;
        else
            high = 0.0;
        level = transition(high, 0, tedge);
        I(CLKOUT, VSS) <+ (V(CLKOUT, VSS) - level * vin) / rclock;

        // Bound the step while running
        if (running > 0.5)
            $bound_step(1.0 / (50 * f));
    end
endmodule

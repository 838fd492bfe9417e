// ----------------------------------------------------------------------
// pb_vco.va   Phase-integrating ring oscillator model
// ----------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module pb_vco(vctrl, en, ph0, ph1, ph2, ph3, ph4, ph5, ph6, ph7, div4, vdd, vss);
    inout vctrl, en, ph0, ph1, ph2, ph3, ph4, ph5, ph6, ph7, div4, vdd, vss;
    electrical vctrl, en, ph0, ph1, ph2, ph3, ph4, ph5, ph6, ph7, div4, vdd, vss;
    electrical cycles;

    // ------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------

    parameter real f0        = 800e6  from (0:inf);
    parameter real v0        = 0.846;
    parameter real kv        = 300e6  from [0:inf);
    parameter real fmin      = 50e6   from (0:inf);
    parameter real phase0    = 0.75;
    parameter real steepness = 8      from (0:inf);
    parameter real ven       = 0.1    from (0:inf);
    parameter real rin       = 1e12   from (0:inf);
    parameter real tfine     = 0.5e-12 from (0:inf);
    parameter integer land   = 1      from [0:2];
    parameter real tdiv      = 300e-12 from [0:inf);
    parameter real steepdiv  = 16     from (0:inf);

    real supply, linear, frequency, running, swing, position, quarter;

    analog begin

        // ----------------------------------------------------------------
        // Frequency
        // ----------------------------------------------------------------

        supply    = V(vdd, vss);
        linear    = f0 + kv * (V(vctrl, vss) - v0) - fmin;
        frequency = fmin + 0.5 * (linear + sqrt(linear * linear + (0.01 * fmin) * (0.01 * fmin)));
        running   = 0.5 * (1 + tanh((V(en, vss) - 0.5 * supply) / ven));

        // ----------------------------------------------------------------
        // Phase integrator
        // ----------------------------------------------------------------

        // The node holds cycles, so it grows to thousands of volts over a run.
        // The drive is gated by time because ngspice does not report the
        // operating point to analysis(). The weak pull to phase0 sets the start
        // and costs a frequency error of only 1e-3 times the elapsed seconds.
        I(cycles) <+ 1e-9 * ddt(V(cycles));
        I(cycles) <+ 1e-12 * (V(cycles) - phase0);
        if ($abstime > 0)
            I(cycles) <+ -1e-9 * running * frequency;

        // Land a time point within tfine after every rising edge of ph0.
        // The divider's adc_bridge sees an edge only at the next time point,
        // so a coarse step would show up as FB period error. Where nothing
        // samples ph0, land is 0, because the landing costs about 25 steps a
        // cycle: ngspice rejects a step that ends closer to the edge than the
        // bound allows and regrows it from there.
        position = V(cycles) - floor(V(cycles));
        if (land == 1)
            $bound_step(max(tfine, 0.5 * min(position, 1 - position) / frequency));

        // land = 2 lands one point on each rising edge of div4 instead, for a
        // divider that takes div4. The bound is the whole time to the edge, so
        // a step lands on it and the next one within tfine past it.
        quarter = (V(cycles) - tdiv * frequency) / 4;
        quarter = quarter - floor(quarter);
        if (land == 2)
            $bound_step(max(tfine, (1 - quarter) * 4 / frequency));

        // ----------------------------------------------------------------
        // Phase outputs
        // ----------------------------------------------------------------

        swing = 0.5 * supply * running;
        V(ph0, vss) <+ swing * (1 + tanh(steepness * sin(`M_TWO_PI * V(cycles))));
        V(ph1, vss) <+ swing * (1 + tanh(steepness * sin(`M_TWO_PI * (V(cycles) - 0.125))));
        V(ph2, vss) <+ swing * (1 + tanh(steepness * sin(`M_TWO_PI * (V(cycles) - 0.25))));
        V(ph3, vss) <+ swing * (1 + tanh(steepness * sin(`M_TWO_PI * (V(cycles) - 0.375))));
        V(ph4, vss) <+ supply - swing * (1 + tanh(steepness * sin(`M_TWO_PI * V(cycles))));
        V(ph5, vss) <+ supply - swing * (1 + tanh(steepness * sin(`M_TWO_PI * (V(cycles) - 0.125))));
        V(ph6, vss) <+ supply - swing * (1 + tanh(steepness * sin(`M_TWO_PI * (V(cycles) - 0.25))));
        V(ph7, vss) <+ supply - swing * (1 + tanh(steepness * sin(`M_TWO_PI * (V(cycles) - 0.375))));

        // ----------------------------------------------------------------
        // Divided clock
        // ----------------------------------------------------------------

        // One rising edge every fourth ph0 rising edge, tdiv later, as the
        // clock of pb_div8's last flop. The delay is taken as phase at the
        // present frequency, which it matches within the loop's slow drift.
        V(div4, vss) <+ swing * (1 + tanh(steepdiv * sin(`M_TWO_PI * (V(cycles) - tdiv * frequency) / 4)));

        // ----------------------------------------------------------------
        // Input loads
        // ----------------------------------------------------------------

        I(vctrl, vss) <+ V(vctrl, vss) / rin;
        I(en, vss)    <+ V(en, vss) / rin;

    end

endmodule

`include "disciplines.vams"
`include "constants.vams"

// LC oscillator seen through the feedback divider. The tank capacitance is a
// cubic in (vctrl - vmid) for the codes centre - 1, centre and centre + 1, and
// other codes take the nearest fitted curve shifted by whole band steps.
// The excess phase is a terminal so that the deck can start it at zero.
module vco_model(vctrl, b0, b1, b2, b3, fb, excess);
    input vctrl, b0, b1, b2, b3;
    output fb;
    inout excess;
    electrical vctrl, b0, b1, b2, b3, fb, excess;

    parameter real inductance = 1.2e-9 from (0:inf);
    parameter real vdd = 1.8 from (0:inf);
    parameter real vmid = 0.9;
    parameter real fref = 125e6 from (0:inf);
    parameter integer divide = 32 from [1:inf);
    parameter real phase0 = 0;
    parameter integer centre = 7 from [1:14];
    parameter real below0 = 1.33e-12, below1 = 0, below2 = 0, below3 = 0;
    parameter real fitted0 = 1.35e-12, fitted1 = 0, fitted2 = 0, fitted3 = 0;
    parameter real above0 = 1.37e-12, above1 = 0, above2 = 0, above3 = 0;

    real x, code, step, capacitance, frequency;

    analog begin
        code = (V(b0) > vdd / 2) + 2 * (V(b1) > vdd / 2) + 4 * (V(b2) > vdd / 2) + 8 * (V(b3) > vdd / 2);
        x = V(vctrl) - vmid;
        step = (above0 - below0) / 2;

        if (code < centre)
            capacitance = below0 + x * (below1 + x * (below2 + x * below3)) + (code - centre + 1) * step;
        else if (code > centre)
            capacitance = above0 + x * (above1 + x * (above2 + x * above3)) + (code - centre - 1) * step;
        else
            capacitance = fitted0 + x * (fitted1 + x * (fitted2 + x * fitted3));

        frequency = 1 / (2 * `M_PI * sqrt(inductance * capacitance));

        // excess phase of the divided output against fref, in cycles; kept
        // relative to fref so that the state stays small over long runs
        I(excess) <+ 1e-9 * ddt(V(excess));
        I(excess) <+ -1e-9 * (frequency / divide - fref);

        V(fb) <+ vdd / 2 * (1 + sin(2 * `M_PI * (fref * $abstime + V(excess) + phase0)));
    end
endmodule

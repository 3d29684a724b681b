`include "disciplines.vams"
`include "constants.vams"

// LC oscillator seen through the feedback divider. The tank capacitance is a
// cubic in (vctrl - vmid) from cubic_low to cubic_high for the codes
// centre - 1, centre and centre + 1, and other codes take the nearest fitted
// curve shifted by whole band steps. Below cubic_low and above cubic_high the
// capacitance runs straight between the cubic's end and the two measured
// points on that side, and stays at the last point beyond them.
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
    parameter real cubic_low = 0.4, cubic_high = 1.4;
    parameter real outside0 = 0, outside1 = 0.2, outside2 = 1.6, outside3 = 1.8;
    parameter real below_outside0 = 1.33e-12, below_outside1 = 1.33e-12, below_outside2 = 1.33e-12, below_outside3 = 1.33e-12;
    parameter real fitted_outside0 = 1.35e-12, fitted_outside1 = 1.35e-12, fitted_outside2 = 1.35e-12, fitted_outside3 = 1.35e-12;
    parameter real above_outside0 = 1.37e-12, above_outside1 = 1.37e-12, above_outside2 = 1.37e-12, above_outside3 = 1.37e-12;

    real x, code, step, offset, capacitance, frequency, level, joint;
    real a0, a1, a2, a3, k0, k1, k2, k3;

    analog begin
        code = (V(b0) > vdd / 2) + 2 * (V(b1) > vdd / 2) + 4 * (V(b2) > vdd / 2) + 8 * (V(b3) > vdd / 2);
        step = (above0 - below0) / 2;

        if (code < centre) begin
            a0 = below0; a1 = below1; a2 = below2; a3 = below3;
            k0 = below_outside0; k1 = below_outside1; k2 = below_outside2; k3 = below_outside3;
            offset = (code - centre + 1) * step;
        end else if (code > centre) begin
            a0 = above0; a1 = above1; a2 = above2; a3 = above3;
            k0 = above_outside0; k1 = above_outside1; k2 = above_outside2; k3 = above_outside3;
            offset = (code - centre - 1) * step;
        end else begin
            a0 = fitted0; a1 = fitted1; a2 = fitted2; a3 = fitted3;
            k0 = fitted_outside0; k1 = fitted_outside1; k2 = fitted_outside2; k3 = fitted_outside3;
            offset = 0;
        end

        level = V(vctrl);
        if (level < cubic_low) begin
            x = cubic_low - vmid;
            joint = a0 + x * (a1 + x * (a2 + x * a3));
            if (level <= outside0)
                capacitance = k0;
            else if (level <= outside1)
                capacitance = k0 + (k1 - k0) * (level - outside0) / (outside1 - outside0);
            else
                capacitance = k1 + (joint - k1) * (level - outside1) / (cubic_low - outside1);
        end else if (level > cubic_high) begin
            x = cubic_high - vmid;
            joint = a0 + x * (a1 + x * (a2 + x * a3));
            if (level >= outside3)
                capacitance = k3;
            else if (level >= outside2)
                capacitance = k2 + (k3 - k2) * (level - outside2) / (outside3 - outside2);
            else
                capacitance = joint + (k2 - joint) * (level - cubic_high) / (outside2 - cubic_high);
        end else begin
            x = level - vmid;
            capacitance = a0 + x * (a1 + x * (a2 + x * a3));
        end
        capacitance = capacitance + offset;

        frequency = 1 / (2 * `M_PI * sqrt(inductance * capacitance));

        // excess phase of the divided output against fref, in cycles; kept
        // relative to fref so that the state stays small over long runs
        I(excess) <+ 1e-9 * ddt(V(excess));
        I(excess) <+ -1e-9 * (frequency / divide - fref);

        V(fb) <+ vdd / 2 * (1 + sin(2 * `M_PI * (fref * $abstime + V(excess) + phase0)));
    end
endmodule

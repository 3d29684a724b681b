`include "disciplines.vams"

// R in series with C1, C2 in parallel, both returned to vdd. While preset is
// high, vctrl and the C1 node are pulled to vmid through the preset switch.
module loop_filter_model(vctrl, c1_top, preset, vmid, vdd);
    inout vctrl, c1_top, vdd;
    input preset, vmid;
    electrical vctrl, c1_top, preset, vmid, vdd;

    parameter real r = 4.65e3 from (0:inf);
    parameter real c1 = 46e-12 from (0:inf);
    parameter real c2 = 1.5e-12 from (0:inf);
    parameter real r_preset = 1e3 from (0:inf);
    parameter real threshold = 0.9;

    real closed;

    analog begin
        I(vctrl, vdd) <+ c2 * ddt(V(vctrl, vdd));
        I(vctrl, c1_top) <+ V(vctrl, c1_top) / r;
        I(c1_top, vdd) <+ c1 * ddt(V(c1_top, vdd));

        closed = V(preset) > threshold;
        I(vctrl, vmid) <+ closed * V(vctrl, vmid) / r_preset;
        I(c1_top, vmid) <+ closed * V(c1_top, vmid) / r_preset;
    end
endmodule

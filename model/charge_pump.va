`include "disciplines.vams"

// up and dn arrive as 0 to 1 V levels from the phase detector's bridges. The
// currents are those measured at trim code 1; the trim mirrors add 1 and 2
// units to the 3 that are always on. Each current falls off within about
// headroom of its rail, which is not fitted and only matters for large kicks.
module charge_pump_model(up, dn, en, trim0, trim1, out, vdd, vss);
    input up, dn, en, trim0, trim1;
    inout out, vdd, vss;
    electrical up, dn, en, trim0, trim1, out, vdd, vss;

    parameter real i_up = 1.5e-3 from [0:inf);
    parameter real i_dn = 1.5e-3 from [0:inf);
    parameter real threshold = 0.9;
    parameter real headroom = 0.2 from (0:inf);

    real scale;

    analog begin
        scale = (V(en) > threshold) * (3 + (V(trim0) > threshold) + 2 * (V(trim1) > threshold)) / 4;
        I(vdd, out) <+ scale * i_up * V(up) * tanh(max(V(vdd, out), 0) / headroom);
        I(out, vss) <+ scale * i_dn * V(dn) * tanh(max(V(out, vss), 0) / headroom);
    end
endmodule

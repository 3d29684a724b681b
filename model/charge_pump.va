`include "disciplines.vams"

// up and dn arrive as 0 to 1 V levels from the phase detector's bridges
module charge_pump_model(up, dn, en, out, vdd, vss);
    input up, dn, en;
    inout out, vdd, vss;
    electrical up, dn, en, out, vdd, vss;

    parameter real i_up = 1.5e-3 from [0:inf);
    parameter real i_dn = 1.5e-3 from [0:inf);
    parameter real threshold = 0.9;

    real enabled;

    analog begin
        enabled = V(en) > threshold;
        I(vdd, out) <+ enabled * i_up * V(up);
        I(out, vss) <+ enabled * i_dn * V(dn);
    end
endmodule

`include "disciplines.vams"

// up and dn arrive as 0 to 1 V levels from the phase detector's bridges. The
// currents are those measured at trim code 1 at the lock point; the trim
// mirrors add 1 and 2 units to the 3 that are always on. Each current follows
// its measured share of the lock point's current across the output range,
// straight between the ten levels and held beyond the end ones.
module charge_pump_model(up, dn, en, trim0, trim1, out, vdd, vss);
    input up, dn, en, trim0, trim1;
    inout out, vdd, vss;
    electrical up, dn, en, trim0, trim1, out, vdd, vss;

    parameter real i_up = 1.5e-3 from [0:inf);
    parameter real i_dn = 1.5e-3 from [0:inf);
    parameter real threshold = 0.9;
    parameter real level0 = 0.0, level1 = 0.2, level2 = 0.4, level3 = 0.6, level4 = 0.8;
    parameter real level5 = 1.0, level6 = 1.2, level7 = 1.4, level8 = 1.6, level9 = 1.8;
    parameter real up_share0 = 1, up_share1 = 1, up_share2 = 1, up_share3 = 1, up_share4 = 1;
    parameter real up_share5 = 1, up_share6 = 1, up_share7 = 1, up_share8 = 1, up_share9 = 1;
    parameter real dn_share0 = 1, dn_share1 = 1, dn_share2 = 1, dn_share3 = 1, dn_share4 = 1;
    parameter real dn_share5 = 1, dn_share6 = 1, dn_share7 = 1, dn_share8 = 1, dn_share9 = 1;

    real levels[0:9];
    real up_shares[0:9];
    real dn_shares[0:9];
    real scale, output_level, up_share, dn_share, fraction;
    integer index;

    analog begin
        levels[0] = level0; levels[1] = level1; levels[2] = level2; levels[3] = level3; levels[4] = level4;
        levels[5] = level5; levels[6] = level6; levels[7] = level7; levels[8] = level8; levels[9] = level9;
        up_shares[0] = up_share0; up_shares[1] = up_share1; up_shares[2] = up_share2; up_shares[3] = up_share3;
        up_shares[4] = up_share4; up_shares[5] = up_share5; up_shares[6] = up_share6; up_shares[7] = up_share7;
        up_shares[8] = up_share8; up_shares[9] = up_share9;
        dn_shares[0] = dn_share0; dn_shares[1] = dn_share1; dn_shares[2] = dn_share2; dn_shares[3] = dn_share3;
        dn_shares[4] = dn_share4; dn_shares[5] = dn_share5; dn_shares[6] = dn_share6; dn_shares[7] = dn_share7;
        dn_shares[8] = dn_share8; dn_shares[9] = dn_share9;

        output_level = V(out, vss);
        up_share = up_shares[0];
        dn_share = dn_shares[0];
        for (index = 1; index < 10; index = index + 1) begin
            if (output_level > levels[index - 1]) begin
                fraction = min((output_level - levels[index - 1]) / (levels[index] - levels[index - 1]), 1.0);
                up_share = up_shares[index - 1] + fraction * (up_shares[index] - up_shares[index - 1]);
                dn_share = dn_shares[index - 1] + fraction * (dn_shares[index] - dn_shares[index - 1]);
            end
        end

        scale = (V(en) > threshold) * (3 + (V(trim0) > threshold) + 2 * (V(trim1) > threshold)) / 4;
        I(vdd, out) <+ scale * i_up * V(up) * up_share;
        I(out, vss) <+ scale * i_dn * V(dn) * dn_share;
    end
endmodule

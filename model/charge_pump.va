`include "disciplines.vams"

// up and dn arrive as 0 to 1 V levels from the phase detector's bridges. The
// currents are those measured at trim code 1 at the lock point; the trim
// mirrors add 1 and 2 units to the 3 that are always on. Each current follows
// its measured share of the lock point's current across the output range,
// straight between the ten levels and held beyond the end ones.
// While one switch is on alone its current also follows a gain against the
// time since it began alone, read off the measured charge per cycle against
// the phase offset, so that the charge follows the transistor pump's from the
// lock point to large offsets. While a switch is on, its share of charge that
// stays on the pump's inner nodes as vctrl moves is a capacitance on out.
module charge_pump_model(up, dn, en, trim0, trim1, out, vdd, vss);
    input up, dn, en, trim0, trim1;
    inout out, vdd, vss;
    electrical up, dn, en, trim0, trim1, out, vdd, vss;
    electrical up_alone, dn_alone, lag;

    parameter real i_up = 1.5e-3 from [0:inf);
    parameter real i_dn = 1.5e-3 from [0:inf);
    parameter real threshold = 0.9;
    parameter real level0 = 0.0, level1 = 0.2, level2 = 0.4, level3 = 0.6, level4 = 0.8;
    parameter real level5 = 1.0, level6 = 1.2, level7 = 1.4, level8 = 1.6, level9 = 1.8;
    parameter real up_share0 = 1, up_share1 = 1, up_share2 = 1, up_share3 = 1, up_share4 = 1;
    parameter real up_share5 = 1, up_share6 = 1, up_share7 = 1, up_share8 = 1, up_share9 = 1;
    parameter real dn_share0 = 1, dn_share1 = 1, dn_share2 = 1, dn_share3 = 1, dn_share4 = 1;
    parameter real dn_share5 = 1, dn_share6 = 1, dn_share7 = 1, dn_share8 = 1, dn_share9 = 1;
    parameter real age0 = 0, age1 = 20e-12, age2 = 40e-12, age3 = 60e-12, age4 = 90e-12;
    parameter real age5 = 120e-12, age6 = 180e-12, age7 = 260e-12, age8 = 360e-12, age9 = 450e-12;
    parameter real up_gain0 = 1, up_gain1 = 1, up_gain2 = 1, up_gain3 = 1, up_gain4 = 1;
    parameter real up_gain5 = 1, up_gain6 = 1, up_gain7 = 1, up_gain8 = 1, up_gain9 = 1;
    parameter real dn_gain0 = 1, dn_gain1 = 1, dn_gain2 = 1, dn_gain3 = 1, dn_gain4 = 1;
    parameter real dn_gain5 = 1, dn_gain6 = 1, dn_gain7 = 1, dn_gain8 = 1, dn_gain9 = 1;
    parameter real up_capacitance = 0;
    parameter real dn_capacitance = 0;

    real levels[0:9];
    real up_shares[0:9];
    real dn_shares[0:9];
    real ages[0:9];
    real up_gains[0:9];
    real dn_gains[0:9];
    real scale, output_level, up_share, dn_share, fraction, up_time, dn_time, up_gain, dn_gain;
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
        ages[0] = age0; ages[1] = age1; ages[2] = age2; ages[3] = age3; ages[4] = age4;
        ages[5] = age5; ages[6] = age6; ages[7] = age7; ages[8] = age8; ages[9] = age9;
        up_gains[0] = up_gain0; up_gains[1] = up_gain1; up_gains[2] = up_gain2; up_gains[3] = up_gain3;
        up_gains[4] = up_gain4; up_gains[5] = up_gain5; up_gains[6] = up_gain6; up_gains[7] = up_gain7;
        up_gains[8] = up_gain8; up_gains[9] = up_gain9;
        dn_gains[0] = dn_gain0; dn_gains[1] = dn_gain1; dn_gains[2] = dn_gain2; dn_gains[3] = dn_gain3;
        dn_gains[4] = dn_gain4; dn_gains[5] = dn_gain5; dn_gains[6] = dn_gain6; dn_gains[7] = dn_gain7;
        dn_gains[8] = dn_gain8; dn_gains[9] = dn_gain9;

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

        // time alone in ns, cleared with a 50 ps time constant once the other
        // switch closes
        I(up_alone) <+ 1e-12 * ddt(V(up_alone));
        I(up_alone) <+ -1e-3 * V(up) * (1 - V(dn)) + (1 - V(up) * (1 - V(dn))) * 0.02 * V(up_alone);
        I(dn_alone) <+ 1e-12 * ddt(V(dn_alone));
        I(dn_alone) <+ -1e-3 * V(dn) * (1 - V(up)) + (1 - V(dn) * (1 - V(up))) * 0.02 * V(dn_alone);

        up_time = 1e-9 * V(up_alone);
        dn_time = 1e-9 * V(dn_alone);
        up_gain = up_gains[9];
        dn_gain = dn_gains[9];
        for (index = 9; index > 0; index = index - 1) begin
            if (up_time < ages[index])
                up_gain = up_gains[index - 1] + (up_gains[index] - up_gains[index - 1])
                    * max(up_time - ages[index - 1], 0) / (ages[index] - ages[index - 1]);
            if (dn_time < ages[index])
                dn_gain = dn_gains[index - 1] + (dn_gains[index] - dn_gains[index - 1])
                    * max(dn_time - ages[index - 1], 0) / (ages[index] - ages[index - 1]);
        end

        scale = (V(en) > threshold) * (3 + (V(trim0) > threshold) + 2 * (V(trim1) > threshold)) / 4;
        I(vdd, out) <+ scale * i_up * V(up) * up_share * ((1 - V(dn)) * up_gain + V(dn));
        I(out, vss) <+ scale * i_dn * V(dn) * dn_share * ((1 - V(up)) * dn_gain + V(up));

        // the rate of vctrl from a copy that lags it by 10 ps, because a switched
        // factor on ddt(V(out)) stalled the cold start under the controller
        I(lag) <+ 1e-12 * ddt(V(lag));
        I(lag) <+ -0.1 * (V(out, vss) - V(lag));
        I(out, vss) <+ (up_capacitance * V(up) + dn_capacitance * V(dn)) * (V(out, vss) - V(lag)) / 10e-12;
    end
endmodule

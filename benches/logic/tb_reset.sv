`timescale 1ns / 1fs

module tb_reset;

    logic ref_clk = 1'b0;
    logic rst_n;
    logic fb_clk = 1'b0;
    logic wide = 1'b0;
    logic reg_we = 1'b0;
    logic [2:0] reg_addr = 3'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic [7:0] reg_rdata;
    logic [3:0] band;
    logic en, fast, preset, pump_en, div_rst_n, lock;
    logic [1:0] trim;

    tinmere_ctrl dut (
        .ref_clk(ref_clk), .rst_n(rst_n), .fb_clk(fb_clk), .wide(wide),
        .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
        .band(band), .en(en), .fast(fast), .preset(preset), .pump_en(pump_en),
        .trim(trim), .div_rst_n(div_rst_n), .lock(lock)
    );

    always #4 ref_clk = ~ref_clk;

    integer unknowns = 0;

    // every output bit, and reg_rdata at every address
    task automatic count_unknowns(input string when);
        logic [13:0] outputs;
        integer found;
        found = 0;
        outputs = {band, en, fast, preset, pump_en, trim, div_rst_n, lock};
        for (int i = 0; i < 14; i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) found = found + 1;
        end
        for (int address = 0; address < 8; address++) begin
            reg_addr = 3'(address);
            #0.1;
            for (int i = 0; i < 8; i++) begin
                if (reg_rdata[i] !== 1'b0 && reg_rdata[i] !== 1'b1) found = found + 1;
            end
        end
        $display("%s: %0d unknown output bits (band %b en %b fast %b preset %b pump_en %b trim %b div_rst_n %b lock %b)",
                 when, found, band, en, fast, preset, pump_en, trim, div_rst_n, lock);
        unknowns = unknowns + found;
    endtask

    // the divider is held in reset with the controller, so fb_clk does not run
    initial begin
        #1.7;
        rst_n = 1'b0;
        #30;
        count_unknowns("in reset");
        #20.3;
        rst_n = 1'b1;
        repeat (6) @(posedge ref_clk);
        #1;
        count_unknowns("after release");
        $display("unknown output bits after reset: %0d", unknowns);
        $finish;
    end

endmodule

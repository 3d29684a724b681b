`timescale 1ns / 1fs

module tb_logic;

    localparam real TARGET = 4.0e9;
    localparam real LOCK_WINDOW = 36e6;
    localparam real REF_PERIOD = 8.0;
    localparam int RELOCK_RUN = 4096;

    localparam logic [2:0] CTRL = 3'd0;
    localparam logic [2:0] BAND = 3'd1;
    localparam logic [2:0] STATUS = 3'd2;
    localparam logic [2:0] COUNT = 3'd3;

    localparam logic [3:0] S_OFF = 4'd0;
    localparam logic [3:0] S_SEARCH_SETTLE = 4'd3;
    localparam logic [3:0] S_SEARCH_COUNT = 4'd4;
    localparam logic [3:0] S_CHECK_COUNT = 4'd6;
    localparam logic [3:0] S_FAIL = 4'd10;

    logic ref_clk = 1'b0;
    logic ref_running = 1'b1;
    logic rst_n = 1'b1;
    logic reg_we = 1'b0;
    logic [2:0] reg_addr = 3'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic [7:0] reg_rdata;
    logic [3:0] band;
    logic en, fast, preset, pump_en, div_rst_n, lock;
    logic [1:0] trim;
    logic fb_clk;
    logic wide;

    tinmere_ctrl dut (
        .ref_clk(ref_clk), .rst_n(rst_n), .fb_clk(fb_clk), .wide(wide),
        .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
        .band(band), .en(en), .fast(fast), .preset(preset), .pump_en(pump_en),
        .trim(trim), .div_rst_n(div_rst_n), .lock(lock)
    );

    loop_model loop (
        .ref_clk(ref_clk), .band(band), .en(en), .preset(preset), .pump_en(pump_en),
        .trim(trim), .div_rst_n(div_rst_n), .fb_clk(fb_clk), .wide(wide)
    );

    // reference, stopped low while ref_running is low
    initial begin
        forever begin
            #(REF_PERIOD / 2.0);
            ref_clk = ref_running ? ~ref_clk : 1'b0;
        end
    end

    // feedback edges from a stopped reference to the fall of lock
    logic counting = 1'b0;
    integer edges_after_stop = 0;
    always @(posedge fb_clk) if (counting) edges_after_stop = edges_after_stop + 1;
    always @(negedge lock) counting = 1'b0;

    // states seen since the last clear
    logic searched = 1'b0;
    always @(posedge ref_clk) begin
        if (dut.state == S_SEARCH_COUNT || dut.state == S_CHECK_COUNT) searched = 1'b1;
    end

    real en_rise_time = 0.0;
    always @(posedge en) en_rise_time = $realtime;

    logic lock_seen = 1'b0;
    always @(posedge lock) lock_seen = 1'b1;

    integer checks = 0;
    integer failures = 0;
    string case_name;

    task automatic check(input string name, input bit ok, input string detail);
        checks = checks + 1;
        if (ok) begin
            $display("pass %s: %s", name, detail);
        end else begin
            failures = failures + 1;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    task automatic reg_write(input logic [2:0] address, input logic [7:0] data);
        @(negedge ref_clk);
        reg_addr = address;
        reg_wdata = data;
        reg_we = 1'b1;
        @(negedge ref_clk);
        reg_we = 1'b0;
    endtask

    task automatic reg_read(input logic [2:0] address, output logic [7:0] data);
        @(negedge ref_clk);
        reg_addr = address;
        #1;
        data = reg_rdata;
    endtask

    task automatic load_bands(input string file);
        integer handle;
        integer code;
        real megahertz;
        integer found;
        handle = $fopen(file, "r");
        if (handle == 0) begin
            $display("ERROR cannot open band table %s", file);
            $finish(2);
        end
        for (int line = 0; line < 16; line++) begin
            found = $fscanf(handle, "%d %f\n", code, megahertz);
            if (found != 2 || code < 0 || code > 15) begin
                $display("ERROR band table %s is garbled at line %0d", file, line + 1);
                $finish(2);
            end
            loop.band_vmid[code] = megahertz * 1e6;
        end
        $fclose(handle);
    endtask

    function automatic real band_step(input integer code);
        if (code == 15) return loop.band_vmid[14] - loop.band_vmid[15];
        return loop.band_vmid[code] - loop.band_vmid[code + 1];
    endfunction

    function automatic real lock_offset();
        return loop.frequency() - loop.vmid_frequency(band);
    endfunction

    task automatic wait_until_lock(input real limit_ns, output bit ok);
        real deadline;
        deadline = $realtime + limit_ns;
        while (lock !== 1'b1 && $realtime < deadline) #2;
        ok = lock === 1'b1;
    endtask

    task automatic wait_until_unlock(input real limit_ns, output bit ok);
        real deadline;
        deadline = $realtime + limit_ns;
        while (lock !== 1'b0 && $realtime < deadline) #2;
        ok = lock === 1'b0;
    endtask

    task automatic cold_start(input real phase, output real released);
        rst_n = 1'b0;
        ref_running = 1'b1;
        loop.start_phase = phase;
        #100;
        @(negedge ref_clk);
        #1.3;
        rst_n = 1'b1;
        released = $realtime;
        repeat (3) @(posedge ref_clk);
    endtask

    // lock and the lock point
    task automatic expect_lock(input string name, input real limit_ns, output bit ok);
        real offset;
        wait_until_lock(limit_ns, ok);
        if (ok) begin
            check({name, " lock"}, 1'b1, $sformatf("lock asserted at %.2f us, band %0d", $realtime / 1000.0, band));
        end else begin
            check({name, " lock"}, 1'b0, $sformatf("lock not asserted by %.2f us, band %0d", $realtime / 1000.0, band));
        end
        if (ok) begin
            offset = lock_offset();
            check({name, " lock point"}, offset <= LOCK_WINDOW && offset >= -LOCK_WINDOW,
                  $sformatf("%.1f MHz from the vmid frequency of band %0d", offset / 1e6, band));
        end
    endtask

    // band grid slid across one step at eight phases
    task automatic slide_case();
        integer nearest;
        real step;
        real worst;
        real released;
        real offset;
        real slide;
        logic [7:0] data;
        bit ok;
        string name;
        nearest = 0;
        for (int code = 1; code < 16; code++) begin
            if ((loop.band_vmid[code] - TARGET) ** 2 < (loop.band_vmid[nearest] - TARGET) ** 2) nearest = code;
        end
        step = band_step(nearest);
        worst = 0.0;
        for (slide = 0.0; slide < step; slide = slide + 2e6) begin
            for (int phase = 0; phase < 8; phase++) begin
                name = $sformatf("%s %.0f MHz phase %0d", case_name, slide / 1e6, phase);
                loop.shift = slide;
                cold_start((phase + 0.5) / 8.0, released);
                wait_until_lock(40000.0, ok);
                offset = ok ? lock_offset() : 1e12;
                reg_read(STATUS, data);
                if (offset < 0.0) offset = -offset;
                if (offset > worst) worst = offset;
                if (ok) begin
                    check(name, offset <= LOCK_WINDOW && data[2:1] == 2'b00,
                          $sformatf("band %0d, lock point %.1f MHz from its vmid frequency, STATUS 0x%02h",
                                    band, lock_offset() / 1e6, data));
                end else begin
                    check(name, 1'b0, "no lock in 40 us");
                end
            end
        end
        $display("note %s: step %.1f MHz at band %0d, worst lock point %.1f MHz from vmid", case_name,
                 step / 1e6, nearest, worst / 1e6);
    endtask

    task automatic cold_start_case();
        real released;
        real en_rise, fast_fall, div_release, pump_start, locked;
        logic [7:0] data;
        bit ok;
        cold_start(0.5 / 8.0, released);
        wait (en === 1'b1);
        en_rise = en_rise_time;
        check("sequence enable", en_rise - released < 4 * REF_PERIOD,
              $sformatf("en %.0f ns after reset release", en_rise - released));
        check("sequence fast", fast === 1'b1, "fast high with en");
        @(negedge fast);
        fast_fall = $realtime;
        check("sequence fast time", fast_fall - en_rise > 490.0 && fast_fall - en_rise < 520.0,
              $sformatf("fast high for %.0f ns", fast_fall - en_rise));
        @(posedge div_rst_n);
        div_release = $realtime;
        check("sequence divider release", div_release - en_rise > 1990.0 && div_release - en_rise < 2030.0,
              $sformatf("divider released %.0f ns after en", div_release - en_rise));
        check("sequence preset", preset === 1'b1 && pump_en === 1'b0, "preset high and pump off during the search");
        @(posedge pump_en);
        pump_start = $realtime;
        check("sequence pump", preset === 1'b0, "preset opens as the pump starts");
        expect_lock("cold start", 30000.0, ok);
        locked = $realtime;
        reg_read(COUNT, data);
        check("register COUNT after search", $signed(data) >= -8 && $signed(data) <= 8,
              $sformatf("last count error %0d", $signed(data)));
        reg_read(STATUS, data);
        check("cold start status", data == 8'h91, $sformatf("STATUS 0x%02h, locked with no sticky flag", data));
        $display("note cold start: search %.2f us, lock asserted %.2f us after reset release",
                 (pump_start - released) / 1000.0, (locked - released) / 1000.0);
        $display("cold start %.2f us", (locked - released) / 1000.0);
    endtask

    task automatic registers_case();
        logic [7:0] data;
        logic [7:0] previous;
        real released;
        bit ok;
        cold_start(0.5 / 8.0, released);
        reg_read(CTRL, data);
        check("register CTRL reset", data == 8'h13, $sformatf("0x%02h", data));
        reg_read(BAND, data);
        check("register BAND reset", data == 8'h88, $sformatf("0x%02h", data));
        reg_read(STATUS, data);
        check("register STATUS reset", data[3:0] == 4'h0, $sformatf("0x%02h", data));
        check("trim reset", trim == 2'b01, $sformatf("trim %b", trim));

        reg_write(CTRL, 8'h00);
        reg_read(CTRL, data);
        check("register CTRL write 0x00", data == 8'h00, $sformatf("0x%02h", data));
        repeat (2) @(posedge ref_clk);
        #1;
        check("disable", en === 1'b0 && div_rst_n === 1'b0 && dut.state == S_OFF && trim == 2'b00,
              $sformatf("en %b div_rst_n %b trim %b", en, div_rst_n, trim));
        reg_write(CTRL, 8'hff);
        reg_read(CTRL, data);
        check("register CTRL write 0xff", data == 8'h37, $sformatf("0x%02h", data));
        repeat (2) @(posedge ref_clk);
        #1;
        check("trim output", trim == 2'b11, $sformatf("trim %b", trim));
        reg_write(CTRL, 8'h00);
        for (int bit_index = 0; bit_index < 8; bit_index++) begin
            reg_write(CTRL, 8'h01 << bit_index);
            reg_read(CTRL, data);
            check($sformatf("register CTRL bit %0d", bit_index), data == ((8'h01 << bit_index) & 8'h37),
                  $sformatf("0x%02h", data));
        end
        reg_write(BAND, 8'h5a);
        reg_read(BAND, data);
        check("register BAND write 0x5a", data[3:0] == 4'ha && data[7:4] == 4'h8, $sformatf("0x%02h", data));
        reg_write(BAND, 8'hf3);
        reg_read(BAND, data);
        check("register BAND write 0xf3", data[3:0] == 4'h3 && data[7:4] == 4'h8, $sformatf("0x%02h", data));
        reg_read(STATUS, previous);
        reg_write(STATUS, 8'hff);
        reg_read(STATUS, data);
        check("register STATUS read only", data == previous, $sformatf("0x%02h after 0x%02h", data, previous));
        reg_read(COUNT, previous);
        reg_write(COUNT, 8'h55);
        reg_read(COUNT, data);
        check("register COUNT read only", data == previous, $sformatf("0x%02h after 0x%02h", data, previous));
        for (int address = 4; address < 8; address++) begin
            reg_write(3'(address), 8'hff);
            reg_read(3'(address), data);
            check($sformatf("register %0d unused", address), data == 8'h00, $sformatf("0x%02h", data));
        end

        // manual band: the code nearest the target, by the model's table
        reg_write(BAND, 8'h06);
        reg_write(CTRL, 8'h17);
        lock_seen = 1'b0;
        searched = 1'b0;
        expect_lock("manual band", 20000.0, ok);
        reg_read(BAND, data);
        check("manual band code", band == 4'd6 && data == 8'h66, $sformatf("band %0d, BAND 0x%02h", band, data));
        check("manual band no search", !searched, "search skipped");
        reg_read(STATUS, data);
        check("register STATUS lock", data[0] == 1'b1 && data[7:4] == 4'd9, $sformatf("0x%02h", data));
        reg_read(COUNT, data);
        $display("note registers: COUNT 0x%02h", data);
    endtask

    // R2: bands moved 1.5 steps after lock, away from the lock point
    task automatic band_shift_case();
        real released;
        real offset;
        real loss_time;
        real relock_start;
        logic [7:0] data;
        logic [3:0] first_band;
        bit ok;
        cold_start(2.5 / 8.0, released);
        expect_lock("band shift first", 30000.0, ok);
        if (!ok) return;
        #2000;
        first_band = band;
        offset = lock_offset();
        reg_read(STATUS, data);
        check("band shift sticky clear previous", data[1] == 1'b0, $sformatf("STATUS 0x%02h", data));
        loop.update();
        loop.shift = loop.shift + (offset >= 0.0 ? -1.5 : 1.5) * band_step(first_band);
        loop.update();
        loss_time = $realtime;
        searched = 1'b0;
        wait_until_unlock(40000.0, ok);
        check("band shift loss", ok, $sformatf("lock fell %.2f us after the shift", ($realtime - loss_time) / 1000.0));
        reg_read(STATUS, data);
        check("band shift sticky loss", data[1] == 1'b1, $sformatf("STATUS 0x%02h", data));
        #3000;
        check("band shift search reruns", searched, "search after the loss");
        @(negedge preset);
        relock_start = $realtime;
        expect_lock("band shift relock", 60000.0, ok);
        check("band shift relock run", $realtime - relock_start >= (RELOCK_RUN - 2) * REF_PERIOD,
              $sformatf("lock %.2f us after the pump started", ($realtime - relock_start) / 1000.0));
        reg_write(STATUS, 8'h00);
        reg_read(STATUS, data);
        check("band shift sticky kept on 0", data[1] == 1'b1, $sformatf("STATUS 0x%02h", data));
        reg_write(STATUS, 8'h02);
        reg_read(STATUS, data);
        check("band shift sticky cleared on 1", data[1] == 1'b0 && data[0] == 1'b1, $sformatf("STATUS 0x%02h", data));
    endtask

    // R7 and S2: reference stopped for 1 us after lock
    task automatic reference_gap_case(input bit automatic_recal);
        real released;
        real stop_time;
        real returned;
        logic [7:0] data;
        logic [3:0] first_band;
        string name;
        bit ok;
        name = automatic_recal ? "reference stop" : "reference gap manual";
        cold_start(4.5 / 8.0, released);
        if (!automatic_recal) reg_write(CTRL, 8'h11);
        expect_lock({name, " first"}, 30000.0, ok);
        if (!ok) return;
        #2000;
        first_band = band;
        @(negedge ref_clk);
        ref_running = 1'b0;
        stop_time = $realtime;
        edges_after_stop = 0;
        counting = 1'b1;
        wait_until_unlock(900.0, ok);
        check({name, " lock falls"}, ok && edges_after_stop <= 8,
              $sformatf("lock fell after %0d fb_clk cycles without a reference edge", edges_after_stop));
        #(stop_time + 999.0 - $realtime);
        ref_running = 1'b1;
        returned = $realtime;
        searched = 1'b0;
        lock_seen = 1'b0;
        #500;
        reg_read(STATUS, data);
        check({name, " sticky reference loss"}, data[2] == 1'b1 && data[1] == 1'b1, $sformatf("STATUS 0x%02h", data));
        if (automatic_recal) begin
            #3000;
            check({name, " search follows"}, searched, "search after the reference returned");
            expect_lock({name, " relock"}, 60000.0, ok);
        end else begin
            expect_lock({name, " relock"}, 60000.0, ok);
            check({name, " no search"}, !searched && band == first_band, $sformatf("band %0d", band));
            check({name, " relock run"}, $realtime - returned >= (RELOCK_RUN - 2) * REF_PERIOD,
                  $sformatf("lock returned %.2f us after the reference", ($realtime - returned) / 1000.0));
        end
        reg_write(STATUS, 8'h04);
        reg_read(STATUS, data);
        check({name, " sticky cleared"}, data[2] == 1'b0 && data[1] == 1'b1, $sformatf("STATUS 0x%02h", data));
    endtask

    // S2: oscillator held 5 MHz off
    task automatic held_case(input bit after_loss, input bit automatic_recal);
        real released;
        real held_time;
        logic [7:0] data;
        string name;
        bit ok;
        name = after_loss ? "held off after loss" : "held off cold";
        if (!automatic_recal) name = {name, " manual"};
        if (!after_loss) loop.held = TARGET + 5e6;
        cold_start(6.5 / 8.0, released);
        if (!automatic_recal) reg_write(CTRL, 8'h11);
        if (after_loss) begin
            expect_lock({name, " first"}, 30000.0, ok);
            if (!ok) return;
            loop.update();
            loop.held = TARGET + 5e6;
            loop.update();
            held_time = $realtime;
            wait_until_unlock(40000.0, ok);
            check({name, " loss"}, ok, $sformatf("lock fell %.2f us after the hold", ($realtime - held_time) / 1000.0));
        end
        lock_seen = 1'b0;
        #100000;
        check({name, " never locks"}, !lock_seen && lock === 1'b0, "lock stayed low for 100 us");
        reg_read(STATUS, data);
        check({name, " cal_fail"}, data[3] == 1'b1 && data[7:4] == S_FAIL, $sformatf("STATUS 0x%02h", data));
    endtask

    // R2: target 0.9 of a step beyond the end band
    task automatic beyond_case(input integer end_code);
        real released;
        real reach;
        logic [7:0] data;
        string name;
        bit ok;
        name = $sformatf("beyond band %0d", end_code);
        if (end_code == 15) begin
            reach = loop.band_vmid[15] + loop.tuning(loop.control_low);
            loop.shift = TARGET + 0.9 * band_step(15) - reach;
        end else begin
            reach = loop.band_vmid[0] + loop.tuning(loop.control_high);
            loop.shift = TARGET - 0.9 * band_step(0) - reach;
        end
        lock_seen = 1'b0;
        cold_start(1.5 / 8.0, released);
        #30000;
        reg_read(STATUS, data);
        check({name, " cal_fail"}, data[3] == 1'b1 && data[7:4] == S_FAIL, $sformatf("STATUS 0x%02h", data));
        check({name, " holds"}, band == 4'(end_code) && pump_en === 1'b0 && preset === 1'b1 && en === 1'b1,
              $sformatf("band %0d pump_en %b preset %b", band, pump_en, preset));
        check({name, " never locks"}, !lock_seen, "lock stayed low");
        reg_write(CTRL, 8'h00);
        reg_write(CTRL, 8'h13);
        reg_read(STATUS, data);
        check({name, " cal_fail cleared by restart"}, data[3] == 1'b0, $sformatf("STATUS 0x%02h", data));
    endtask

    // reset in the middle of the search and of the check
    task automatic reset_case();
        real released;
        bit ok;
        cold_start(3.5 / 8.0, released);
        wait (dut.state == S_SEARCH_COUNT && dut.step == 2'd1);
        #37.7;
        rst_n = 1'b0;
        #1;
        check("reset in search outputs",
              en === 1'b0 && fast === 1'b0 && preset === 1'b1 && pump_en === 1'b0 && div_rst_n === 1'b0
              && lock === 1'b0 && band === 4'd8 && trim === 2'b01,
              $sformatf("en %b fast %b preset %b pump_en %b div_rst_n %b lock %b band %0d trim %b",
                        en, fast, preset, pump_en, div_rst_n, lock, band, trim));
        #53;
        rst_n = 1'b1;
        released = $realtime;
        wait (dut.state == S_CHECK_COUNT);
        #811.1;
        rst_n = 1'b0;
        #1;
        check("reset in check outputs", en === 1'b0 && div_rst_n === 1'b0 && preset === 1'b1 && band === 4'd8,
              $sformatf("en %b div_rst_n %b preset %b band %0d", en, div_rst_n, preset, band));
        #20;
        rst_n = 1'b1;
        released = $realtime;
        expect_lock("reset restart", 30000.0, ok);
        check("reset restart time", $realtime - released > 15000.0,
              $sformatf("lock %.2f us after the last reset", ($realtime - released) / 1000.0));
    endtask

    initial begin
        string bands;
        if (!$value$plusargs("case=%s", case_name)) begin
            $display("ERROR no +case");
            $finish(2);
        end
        if (!$value$plusargs("bands=%s", bands)) bands = "tests/cases/bands_tt.txt";
        load_bands(bands);

        if (case_name == "registers") registers_case();
        else if (case_name == "cold_start") cold_start_case();
        else if (case_name == "reset") reset_case();
        else if (case_name == "band_shift") band_shift_case();
        else if (case_name == "reference_stop") reference_gap_case(1'b1);
        else if (case_name == "reference_gap_manual") reference_gap_case(1'b0);
        else if (case_name == "held_cold") held_case(1'b0, 1'b1);
        else if (case_name == "held_after_loss") held_case(1'b1, 1'b1);
        else if (case_name == "held_after_loss_manual") held_case(1'b1, 1'b0);
        else if (case_name == "beyond_low") beyond_case(15);
        else if (case_name == "beyond_high") beyond_case(0);
        else if (case_name.substr(0, 4) == "slide") slide_case();
        else begin
            $display("ERROR unknown case %s", case_name);
            $finish(2);
        end

        $display("done %s: %0d checks, %0d failed", case_name, checks, failures);
        $finish;
    end

endmodule

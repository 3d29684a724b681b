`timescale 1ns / 1ps

module tinmere_ctrl (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       fb_clk,
    input  logic       wide,

    input  logic       reg_we,
    input  logic [2:0] reg_addr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [7:0] reg_wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [7:0] reg_rdata,

    output logic [3:0] band,
    output logic       en,
    output logic       fast,
    output logic       preset,
    output logic       pump_en,
    output logic [1:0] trim,
    output logic       div_rst_n,
    output logic       lock
);

    // timing in reference cycles of 8 ns
    localparam int BIAS_FAST_CYCLES = 63;
    localparam int BIAS_WAIT_CYCLES = 188;
    localparam int SETTLE_CYCLES = 16;
    localparam int CHECK_WINDOW = 512;
    // One count of the check window is 7.8 MHz, so a count within 3 of the
    // window leaves the vmid frequency less than 31.3 MHz from the target.
    localparam int CHECK_DEAD_BAND = 3;
    localparam int LOCK_RUN = 512;
    localparam int RELOCK_RUN = 4096;
    localparam int TIMEOUT_CYCLES = 8192;

    localparam logic [2:0] ADDR_CTRL = 3'd0;
    localparam logic [2:0] ADDR_BAND = 3'd1;
    localparam logic [2:0] ADDR_STATUS = 3'd2;
    localparam logic [2:0] ADDR_COUNT = 3'd3;

    typedef enum logic [3:0] {
        S_OFF          = 4'd0,
        S_BIAS_FAST    = 4'd1,
        S_BIAS_WAIT    = 4'd2,
        S_SEARCH_SETTLE = 4'd3,
        S_SEARCH_COUNT = 4'd4,
        S_CHECK_SETTLE = 4'd5,
        S_CHECK_COUNT  = 4'd6,
        S_FINAL_SETTLE = 4'd7,
        S_ACQUIRE      = 4'd8,
        S_LOCKED       = 4'd9,
        S_FAIL         = 4'd10
    } state_t;

    function automatic logic [9:0] gray_to_binary(input logic [9:0] gray);
        logic [9:0] binary;
        binary[9] = gray[9];
        for (int i = 8; i >= 0; i--) begin
            binary[i] = binary[i + 1] ^ gray[i];
        end
        return binary;
    endfunction

    // reset release, one synchroniser for each clock
    logic [1:0] ref_reset_sync;
    logic [1:0] fb_reset_sync;
    logic ref_rst_n;
    logic fb_rst_n;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            ref_reset_sync <= 2'b00;
        end else begin
            ref_reset_sync <= {ref_reset_sync[0], 1'b1};
        end
    end
    assign ref_rst_n = ref_reset_sync[1];

    always_ff @(posedge fb_clk or negedge rst_n) begin
        if (!rst_n) begin
            fb_reset_sync <= 2'b00;
        end else begin
            fb_reset_sync <= {fb_reset_sync[0], 1'b1};
        end
    end
    assign fb_rst_n = fb_reset_sync[1];

    // feedback edge counter, Gray coded for the crossing
    logic [9:0] fb_binary;
    logic [9:0] fb_gray;

    always_ff @(posedge fb_clk or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            fb_binary <= '0;
            fb_gray <= '0;
        end else begin
            fb_binary <= fb_binary + 10'd1;
            fb_gray <= (fb_binary + 10'd1) ^ ((fb_binary + 10'd1) >> 1);
        end
    end

    // reference watchdog on fb_clk
    // ref_toggle changes on every reference edge. The watchdog raises ref_lost
    // after four fb_clk cycles without a change and holds it until the
    // reference domain has seen it (four-phase handshake on lost_ack).
    logic ref_toggle;
    logic [2:0] toggle_sync;
    logic [1:0] ack_sync;
    logic [2:0] quiet;
    logic ref_lost;
    logic lost_ack;
    logic toggle_moved;

    // ref_toggle moves on the falling edge, away from the feedback edges that
    // sample it once the loop is locked
    always_ff @(negedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            ref_toggle <= 1'b0;
        end else begin
            ref_toggle <= ~ref_toggle;
        end
    end

    assign toggle_moved = toggle_sync[2] != toggle_sync[1];

    always_ff @(posedge fb_clk or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            toggle_sync <= 3'b000;
            ack_sync <= 2'b00;
            quiet <= 3'd0;
            ref_lost <= 1'b0;
        end else begin
            toggle_sync <= {toggle_sync[1:0], ref_toggle};
            ack_sync <= {ack_sync[0], lost_ack};
            if (toggle_moved) begin
                quiet <= 3'd0;
            end else if (quiet != 3'd4) begin
                quiet <= quiet + 3'd1;
            end
            if (ack_sync[1]) begin
                ref_lost <= 1'b0;
            end else if (!toggle_moved && quiet >= 3'd3) begin
                ref_lost <= 1'b1;
            end
        end
    end

    // crossings into the reference domain
    logic [9:0] gray_meta;
    logic [9:0] gray_sync;
    logic [9:0] fb_count;
    logic [9:0] fb_previous;
    logic [1:0] wide_sync;
    logic [1:0] lost_sync;
    logic lost_seen;
    logic ref_loss_event;
    logic wide_cycle;

    // In lock the feedback edges line up with the rising reference edges, so
    // the count is first captured on the falling edge, half a period away from
    // them. That leaves 4 ns to settle the first stage.
    always_ff @(negedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            gray_meta <= '0;
        end else begin
            gray_meta <= fb_gray;
        end
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            gray_sync <= '0;
            fb_count <= '0;
            fb_previous <= '0;
            wide_sync <= 2'b00;
            lost_sync <= 2'b00;
            lost_seen <= 1'b0;
        end else begin
            gray_sync <= gray_meta;
            fb_count <= gray_to_binary(gray_sync);
            fb_previous <= fb_count;
            wide_sync <= {wide_sync[0], wide};
            lost_sync <= {lost_sync[0], ref_lost};
            lost_seen <= lost_sync[1];
        end
    end

    assign lost_ack = lost_sync[1];
    assign ref_loss_event = lost_sync[1] && !lost_seen;
    assign wide_cycle = wide_sync[1];

    // registers
    logic ctrl_enable;
    logic ctrl_auto;
    logic ctrl_manual;
    logic [1:0] ctrl_trim;
    logic [3:0] manual_code;
    logic [3:0] found_code;
    logic sticky_loss;
    logic sticky_ref_loss;
    logic cal_fail;
    logic [7:0] count_error;
    logic lock_q;

    // sequencer, search and lock detector
    state_t state;
    logic [9:0] timer;
    logic [1:0] step;
    logic [3:0] code;
    logic [9:0] window_start;
    logic check_first;
    logic check_fast;
    logic [3:0] previous_code;
    logic [9:0] previous_distance;
    logic relock;
    logic signed [4:0] accumulator;
    logic signed [4:0] lock_value;
    logic [12:0] run;
    logic [13:0] waited;

    logic [9:0] window;
    logic [9:0] count;
    logic signed [10:0] error;
    logic [9:0] distance;
    logic [3:0] kept_code;
    logic [3:0] bit_mask;
    logic signed [10:0] accumulator_next;
    logic signed [10:0] drift;
    logic [9:0] fb_edges;

    always_comb begin
        case (step)
            2'd0, 2'd1: window = 10'd128;
            default: window = 10'd256;
        endcase
        if (state == S_CHECK_COUNT) begin
            window = 10'(CHECK_WINDOW);
        end

        count = fb_count - window_start;
        error = $signed({1'b0, count}) - $signed({1'b0, window});
        distance = error < 0 ? 10'(-error) : 10'(error);

        // The last step keeps its bit unless the count is 2 or more below the
        // window, so a trial code up to 31.3 MHz slow goes to the check
        // rather than a faster code that may lie a whole band step away.
        bit_mask = 4'b1000 >> step;
        kept_code = code;
        if (step == 2'd3 ? error < -11'sd1 : error <= 0) begin
            kept_code = code & ~bit_mask;
        end
        if (step != 2'd3) begin
            kept_code = kept_code | (bit_mask >> 1);
        end

        fb_edges = fb_count - fb_previous;
        accumulator_next = 11'(accumulator) + $signed({1'b0, fb_edges}) - 11'sd1;
        drift = accumulator_next - 11'(lock_value);
    end

    function automatic logic [7:0] saturate(input logic signed [10:0] value);
        if (value > 11'sd127) begin
            return 8'h7f;
        end else if (value < -11'sd128) begin
            return 8'h80;
        end
        return value[7:0];
    endfunction

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            ctrl_enable <= 1'b1;
            ctrl_auto <= 1'b1;
            ctrl_manual <= 1'b0;
            ctrl_trim <= 2'b01;
            manual_code <= 4'd8;
            found_code <= 4'd8;
            sticky_loss <= 1'b0;
            sticky_ref_loss <= 1'b0;
            cal_fail <= 1'b0;
            count_error <= 8'd0;
            lock_q <= 1'b0;
            state <= S_OFF;
            timer <= '0;
            step <= 2'd0;
            code <= 4'd8;
            window_start <= '0;
            check_first <= 1'b1;
            check_fast <= 1'b0;
            previous_code <= 4'd8;
            previous_distance <= '0;
            relock <= 1'b0;
            accumulator <= '0;
            lock_value <= '0;
            run <= '0;
            waited <= '0;
        end else begin
            // register writes
            if (reg_we) begin
                case (reg_addr)
                    ADDR_CTRL: begin
                        ctrl_enable <= reg_wdata[0];
                        ctrl_auto <= reg_wdata[1];
                        ctrl_manual <= reg_wdata[2];
                        ctrl_trim <= reg_wdata[5:4];
                    end
                    ADDR_BAND: manual_code <= reg_wdata[3:0];
                    ADDR_STATUS: begin
                        if (reg_wdata[1]) sticky_loss <= 1'b0;
                        if (reg_wdata[2]) sticky_ref_loss <= 1'b0;
                    end
                    default: ;
                endcase
            end

            if (ref_loss_event) begin
                sticky_ref_loss <= 1'b1;
            end

            if (!ctrl_enable) begin
                state <= S_OFF;
                lock_q <= 1'b0;
                cal_fail <= 1'b0;
                relock <= 1'b0;
            end else begin
                case (state)
                    S_OFF: begin
                        state <= S_BIAS_FAST;
                        timer <= 10'(BIAS_FAST_CYCLES - 1);
                    end

                    S_BIAS_FAST: begin
                        if (timer == 0) begin
                            state <= S_BIAS_WAIT;
                            timer <= 10'(BIAS_WAIT_CYCLES - 1);
                        end else begin
                            timer <= timer - 10'd1;
                        end
                    end

                    S_BIAS_WAIT: begin
                        if (timer == 0) begin
                            start_search();
                        end else begin
                            timer <= timer - 10'd1;
                        end
                    end

                    S_SEARCH_SETTLE, S_CHECK_SETTLE, S_FINAL_SETTLE: begin
                        if (ref_loss_event) begin
                            start_search();
                        end else if (timer != 0) begin
                            timer <= timer - 10'd1;
                        end else if (state == S_FINAL_SETTLE) begin
                            start_attempts();
                        end else begin
                            if (state == S_SEARCH_SETTLE) begin
                                state <= S_SEARCH_COUNT;
                                timer <= window - 10'd1;
                            end else begin
                                state <= S_CHECK_COUNT;
                                timer <= 10'(CHECK_WINDOW - 1);
                            end
                            window_start <= fb_count;
                        end
                    end

                    // successive approximation, code 0 is the highest band
                    S_SEARCH_COUNT: begin
                        if (ref_loss_event) begin
                            start_search();
                        end else if (timer != 0) begin
                            timer <= timer - 10'd1;
                        end else begin
                            count_error <= saturate(error);
                            code <= kept_code;
                            timer <= 10'(SETTLE_CYCLES - 1);
                            if (step == 2'd3) begin
                                state <= S_CHECK_SETTLE;
                                check_first <= 1'b1;
                            end else begin
                                state <= S_SEARCH_SETTLE;
                                step <= step + 2'd1;
                            end
                        end
                    end

                    // keep a code inside the dead band, otherwise step while the
                    // count stays on one side and then take the nearer code
                    S_CHECK_COUNT: begin
                        if (ref_loss_event) begin
                            start_search();
                        end else if (timer != 0) begin
                            timer <= timer - 10'd1;
                        end else begin
                            count_error <= saturate(error);
                            if (distance <= 10'(CHECK_DEAD_BAND)) begin
                                finish_search(code);
                            end else if (!check_first && (error > 0) != check_fast) begin
                                finish_search(distance < previous_distance ? code : previous_code);
                            end else if ((error > 0 && code == 4'd15) || (error < 0 && code == 4'd0)) begin
                                state <= S_FAIL;
                                cal_fail <= 1'b1;
                            end else begin
                                previous_code <= code;
                                previous_distance <= distance;
                                check_fast <= error > 0;
                                check_first <= 1'b0;
                                code <= error > 0 ? code + 4'd1 : code - 4'd1;
                                state <= S_CHECK_SETTLE;
                                timer <= 10'(SETTLE_CYCLES - 1);
                            end
                        end
                    end

                    // lock after a run of cycles inside the phase window with the
                    // edge difference within one count; any other cycle starts a
                    // new attempt from a cleared accumulator
                    S_ACQUIRE: begin
                        waited <= waited + 14'd1;
                        if (waited == 14'(TIMEOUT_CYCLES - 1)) begin
                            state <= S_FAIL;
                            cal_fail <= 1'b1;
                        end else if (ref_loss_event || wide_cycle
                                     || accumulator_next > 11'sd1 || accumulator_next < -11'sd1) begin
                            accumulator <= '0;
                            run <= '0;
                        end else begin
                            accumulator <= 5'(accumulator_next);
                            if (run == 13'(relock ? RELOCK_RUN - 1 : LOCK_RUN - 1)) begin
                                state <= S_LOCKED;
                                lock_q <= 1'b1;
                                lock_value <= 5'(accumulator_next);
                            end else begin
                                run <= run + 13'd1;
                            end
                        end
                    end

                    S_LOCKED: begin
                        if (ref_loss_event || drift > 11'sd1 || drift < -11'sd1) begin
                            lock_q <= 1'b0;
                            sticky_loss <= 1'b1;
                            relock <= 1'b1;
                            if (ctrl_auto) begin
                                start_search();
                            end else begin
                                start_attempts();
                            end
                        end else begin
                            accumulator <= 5'(accumulator_next);
                        end
                    end

                    S_FAIL: ;

                    default: state <= S_OFF;
                endcase
            end
        end
    end

    task automatic start_search();
        timer <= 10'(SETTLE_CYCLES - 1);
        if (ctrl_manual) begin
            code <= manual_code;
            found_code <= manual_code;
            state <= S_FINAL_SETTLE;
        end else begin
            code <= 4'b1000;
            step <= 2'd0;
            state <= S_SEARCH_SETTLE;
        end
    endtask

    task automatic finish_search(input logic [3:0] chosen);
        found_code <= chosen;
        code <= chosen;
        if (chosen == code) begin
            start_attempts();
        end else begin
            state <= S_FINAL_SETTLE;
            timer <= 10'(SETTLE_CYCLES - 1);
        end
    endtask

    task automatic start_attempts();
        state <= S_ACQUIRE;
        accumulator <= '0;
        run <= '0;
        waited <= '0;
    endtask

    // analog controls, registered so that they change cleanly
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            band <= 4'd8;
            en <= 1'b0;
            fast <= 1'b0;
            preset <= 1'b1;
            pump_en <= 1'b0;
            trim <= 2'b01;
            div_rst_n <= 1'b0;
        end else begin
            band <= code;
            en <= state != S_OFF;
            fast <= state == S_BIAS_FAST;
            preset <= state != S_ACQUIRE && state != S_LOCKED;
            pump_en <= state == S_ACQUIRE || state == S_LOCKED;
            trim <= ctrl_trim;
            div_rst_n <= state != S_OFF && state != S_BIAS_FAST && state != S_BIAS_WAIT;
        end
    end

    // the watchdog clears lock on fb_clk, since a stopped reference freezes lock_q
    assign lock = lock_q && !ref_lost;

    always_comb begin
        case (reg_addr)
            ADDR_CTRL: reg_rdata = {2'b00, ctrl_trim, 1'b0, ctrl_manual, ctrl_auto, ctrl_enable};
            ADDR_BAND: reg_rdata = {found_code, manual_code};
            ADDR_STATUS: reg_rdata = {state, cal_fail, sticky_ref_loss, sticky_loss, lock_q};
            ADDR_COUNT: reg_rdata = count_error;
            default: reg_rdata = 8'h00;
        endcase
    end

endmodule

`timescale 1ns / 1fs

// Frequency is held constant between events, so the run needs no time step.
// The pump charge of each interval goes on C1 and C2 at its end, and the charge
// through R reaches the oscillator as a phase kick when the pulse ends.
module loop_model (
    input  logic       ref_clk,
    input  logic [3:0] band,
    input  logic       en,
    input  logic       preset,
    input  logic       pump_en,
    input  logic [1:0] trim,
    input  logic       div_rst_n,
    output logic       fb_clk,
    output logic       wide
);

    real vmid = 0.9;
    real control_low = 0.4;
    real control_high = 1.4;
    real kvco = 125e6;
    real flat = 0.4;
    real icp = 1.5e-3;
    real r = 4.65e3;
    real c1 = 46e-12;
    real c2 = 1.5e-12;
    real wide_window = 2e-9;

    real band_vmid [0:15];
    real shift = 0.0;
    real held = 0.0;
    real start_phase = 0.0;

    real phase = 0.0;
    real boundary = 0.0;
    real vctrl = 0.9;
    real last = 0.0;
    logic up = 1'b0;
    logic dn = 1'b0;
    real up_since = 0.0;
    real dn_since = 0.0;
    integer generation = 0;
    integer fired = 0;
    longint fb_edges = 0;

    function automatic real now();
        return $realtime * 1e-9;
    endfunction

    // tuning curve: Kvco inside vmid +- flat, half of it out to the ends
    function automatic real tuning(input real level);
        real offset;
        offset = level - vmid;
        if (offset > flat) begin
            return kvco * (flat + 0.5 * (offset - flat));
        end else if (offset < -flat) begin
            return kvco * (-flat + 0.5 * (offset + flat));
        end
        return kvco * offset;
    endfunction

    function automatic real vmid_frequency(input integer code);
        return band_vmid[code] + shift;
    endfunction

    function automatic real frequency();
        if (held > 0.0) begin
            return held;
        end
        return vmid_frequency(band) + tuning(vctrl);
    endfunction

    function automatic real kvco_at(input real level);
        return (level - vmid > flat || vmid - level > flat) ? 0.5 * kvco : kvco;
    endfunction

    function automatic logic running();
        return en === 1'b1 && div_rst_n === 1'b1;
    endfunction

    function automatic logic pumping();
        return pump_en === 1'b1 && preset === 1'b0;
    endfunction

    // bring phase and vctrl up to the present
    task automatic advance();
        real interval;
        real current;
        interval = now() - last;
        last = now();
        if (running()) begin
            phase = phase + frequency() * interval / 32.0;
        end
        if (preset === 1'b1) begin
            vctrl = vmid;
        end else if (pumping() && up != dn) begin
            current = icp * (0.75 + 0.25 * trim) * (up ? 1.0 : -1.0);
            vctrl = vctrl + current * interval / (c1 + c2);
            if (vctrl > control_high) vctrl = control_high;
            if (vctrl < control_low) vctrl = control_low;
        end
    endtask

    // next half period of fb_clk, rescheduled whenever the frequency may change.
    // A wake-up scheduled before the last change carries an older generation
    // and is ignored.
    task automatic reschedule();
        real wait_time;
        generation = generation + 1;
        if (!running()) begin
            return;
        end
        wait_time = (boundary - phase) * 32.0 / frequency();
        if (wait_time < 0.0) wait_time = 0.0;
        fired <= #(wait_time * 1e9) generation;
    endtask

    // The charge through R reaches the oscillator as a phase kick when the
    // pulse ends. C2 holds it within the pump's range for about R*C1*C2/(C1+C2),
    // so a wide pulse is limited by the headroom left to vctrl.
    task automatic pfd_reset(input real width, input logic raise);
        real volt_seconds;
        real headroom;
        real relax;
        up = 1'b0;
        dn = 1'b0;
        wide = width > wide_window;
        if (!pumping() || held > 0.0 || !running()) begin
            return;
        end
        relax = r * c1 * c2 / (c1 + c2);
        headroom = raise ? control_high - vctrl : vctrl - control_low;
        volt_seconds = icp * (0.75 + 0.25 * trim) * r * c1 / (c1 + c2) * width;
        if (volt_seconds > headroom * (width + relax)) begin
            volt_seconds = headroom * (width + relax);
        end
        phase = phase + (raise ? 1.0 : -1.0) * kvco_at(vctrl) * volt_seconds / 32.0;
    endtask

    task automatic update();
        advance();
        reschedule();
    endtask

    initial begin
        fb_clk = 1'b0;
        wide = 1'b0;
        for (int code = 0; code < 16; code++) begin
            band_vmid[code] = 4.0e9;
        end
    end

    // divider edges, rising at whole cycles of phase
    always @(fired) begin
        if (fired == generation && running()) begin
            advance();
            if (boundary == $floor(boundary)) begin
                fb_clk = 1'b1;
                fb_edges = fb_edges + 1;
                if (dn) begin
                    wide = 1'b1;
                end else begin
                    dn_since = now();
                end
                dn = 1'b1;
                if (up) begin
                    pfd_reset(now() - up_since, 1'b1);
                end
            end else begin
                fb_clk = 1'b0;
            end
            boundary = boundary + 0.5;
            reschedule();
        end
    end

    always @(posedge ref_clk) begin
        advance();
        if (up) begin
            wide = 1'b1;
        end else begin
            up_since = now();
        end
        up = 1'b1;
        if (dn) begin
            pfd_reset(now() - dn_since, 1'b0);
        end
        reschedule();
    end

    always @(negedge div_rst_n) begin
        advance();
        fb_clk = 1'b0;
        dn = 1'b0;
        reschedule();
    end

    always @(posedge div_rst_n) begin
        advance();
        phase = -start_phase;
        boundary = 0.0;
        reschedule();
    end

    always @(band or en or preset or pump_en or trim) begin
        update();
    end

endmodule

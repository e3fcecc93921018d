// Training testbench: the logic around an ideal behavioural lane

`timescale 1ps / 1fs

module train_tb;

    // bit map of the demuxes, written from imphase/bitmap.py by train.py
    `include "bitmap.svh"

    localparam real UnitInterval = 62.5;
    localparam real CodeStep = 125.0 / 256.0;
    localparam real TrimStepMv = 1.5;
    localparam int  Depth = 4096;

    // register addresses
    localparam logic [5:0] AddrStatus     = 6'h00;
    localparam logic [5:0] AddrTrimD      = 6'h11;
    localparam logic [5:0] AddrTrimE      = 6'h12;
    localparam logic [5:0] AddrPhase      = 6'h14;
    localparam logic [5:0] AddrFrequency  = 6'h15;
    localparam logic [5:0] AddrPrbsErrors = 6'h16;

    logic        clk_ctl = 1'b0;
    logic        rst_n = 1'b0;
    logic        lane_en = 1'b0;
    logic        idle_req = 1'b0;
    logic [5:0]  reg_addr = '0;
    logic        reg_wr = 1'b0;
    logic [15:0] reg_wdata = '0;
    logic        ck2g_d = 1'b0;
    logic        ck2g_e = 1'b0;
    logic [7:0]  dq = '0;
    logic [7:0]  eq = '0;

    logic [15:0] reg_rdata;
    logic        locked, cal_fail, idle, rclk;
    logic [15:0] word;
    logic        pd, park, div_rst, cal;
    logic        sgn_i_d, sgn_q_d, sgn_i_e, sgn_q_e;
    logic [15:0] th_d, th_e;
    logic [2:0]  dl_d, dl_e;
    logic [5:0]  trim_d0, trim_d1, trim_e0, trim_e1;

    rx_logic dut (.*);

    always #500 clk_ctl = !clk_ctl;

    // run settings
    real    ppm = 300.0;
    real    jitter_ps = 0.5;
    real    noise_mv = 1.0;
    real    offset_mv [4];
    integer seed = 1;
    integer idle_ns = 2000;
    integer failures = 0;

    // transmitter
    logic   prbs [127];
    real    tx_start = 137.0;
    real    tx_ui;

    function automatic logic tx_bit(input real time_ps);
        integer index;
        index = $rtoi($floor((time_ps - tx_start) / tx_ui));
        if (index < 0) return 1'b0;
        return prbs[index % 127];
    endfunction

    // pins back to a code; -1 for a pattern that no code gives
    function automatic integer pins_to_code(input logic sgn_i, input logic sgn_q,
                                            input logic [15:0] th, input logic [2:0] dl);
        integer quadrant, on_q, level, legs;
        quadrant = sgn_q ? (sgn_i ? 2 : 3) : (sgn_i ? 1 : 0);
        on_q = $countones(th);
        legs = $countones(dl);
        if (th != 16'((32'd1 << on_q) - 1)) return -1;
        if (dl != 3'((32'd1 << legs) - 1)) return -1;
        level = quadrant % 2 ? 16 - on_q : on_q;
        if (level > 15) return -1;
        return quadrant * 64 + level * 4 + (3 - legs);
    endfunction

    // slicer decision with its inputs tied to the common mode
    function automatic logic cal_decision(input integer slicer, input logic [5:0] trim);
        real trip_mv;
        trip_mv = (trim[5] ? -1.0 : 1.0) * trim[4:0] * TrimStepMv;
        return offset_mv[slicer] + noise_mv * $dist_normal(seed, 0, 1000) / 1000.0 - trip_mv > 0.0;
    endfunction

    // samples of the data and edge clocks by serial index
    logic   data_sample [Depth];
    logic   edge_sample [Depth];
    integer code_errors = 0;
    real    early_ps = 0.0;
    real    late_ps = 0.0;
    real    phase_ps = 0.0;
    integer last_code = 0;

    function automatic logic [7:0] dq_capture(input integer capture);
        for (int out = 0; out < 8; out++)
            dq_capture[out] = data_sample[(8 * (capture - dq_lag(out)) + dq_offset(out)) % Depth];
    endfunction

    function automatic logic [7:0] eq_capture(input integer capture);
        for (int out = 0; out < 8; out++)
            eq_capture[out] = edge_sample[(8 * (capture - eq_lag(out)) + eq_offset(out)) % Depth];
    endfunction

    // The data clock sits at phase_ps on the 125 ps grid of the reference, and
    // each sample step follows the code. ck2g_d rises every eight samples, three
    // words after the samples it presents. E1's divider runs 187.5 ps behind
    // E0's, so eq4..eq7 change after the next ck2g_d edge, with the capture
    // after it.
    initial begin : lane
        integer step, capture, data_code, edge_code, delta;
        real    now, spacing, wait_ps, offset_ps;
        logic [7:0] e0_word, e1_word;
        forever begin
            wait (!div_rst && !park);
            // divider release at a random point of its period
            #(1000.0 + $dist_uniform(seed, 0, 124));
            now = $realtime;
            wait_ps = 125.0 - (now - phase_ps - 125.0 * $floor((now - phase_ps) / 125.0));
            #(wait_ps);
            step = 0;
            while (!div_rst && !park) begin
                data_code = pins_to_code(sgn_i_d, sgn_q_d, th_d, dl_d);
                edge_code = pins_to_code(sgn_i_e, sgn_q_e, th_e, dl_e);
                if (data_code < 0 || edge_code < 0) begin
                    code_errors++;
                    data_code = last_code;
                    edge_code = (last_code + 64) % 256;
                end
                delta = (data_code - last_code + 384) % 256 - 128;
                last_code = data_code;
                phase_ps = phase_ps + delta * CodeStep;
                spacing = ((edge_code - data_code + 256) % 256) * CodeStep;
                if (step > 0) #(UnitInterval + delta * CodeStep);

                now = $realtime;
                if (cal) begin
                    data_sample[step % Depth] = cal_decision(step % 2, step % 2 ? trim_d1 : trim_d0);
                    edge_sample[step % Depth] = cal_decision(2 + step % 2, step % 2 ? trim_e1 : trim_e0);
                end else begin
                    // distance of the data clock from the bit centre while locked
                    if (locked) begin
                        offset_ps = now - tx_start - tx_ui * ($floor((now - tx_start) / tx_ui) + 0.5);
                        if (offset_ps < early_ps) early_ps = offset_ps;
                        if (offset_ps > late_ps) late_ps = offset_ps;
                    end
                    data_sample[step % Depth] =
                        tx_bit(now + jitter_ps * $dist_normal(seed, 0, 1000) / 1000.0);
                    edge_sample[step % Depth] =
                        tx_bit(now + spacing + jitter_ps * $dist_normal(seed, 0, 1000) / 1000.0);
                end

                if (step % 8 == 0 && step >= 24) begin
                    capture = (step - 24) / 8;
                    ck2g_d = 1'b1;
                    dq <= #40 dq_capture(capture + 1);
                    e0_word = eq_capture(capture + 1);
                    e1_word = eq_capture(capture + 2);
                    eq[3:0] <= #466 e0_word[3:0];
                    eq[7:4] <= #616 e1_word[7:4];
                    ck2g_e <= #406 1'b1;
                    ck2g_e <= #656 1'b0;
                end else if (step % 8 == 4) begin
                    ck2g_d = 1'b0;
                end
                step++;
            end
            ck2g_d = 1'b0;
        end
    end

    // lock lost while the lane runs
    integer lock_drops = 0;
    always @(negedge locked) if (lane_en && !idle_req) lock_drops++;

    // register access
    task automatic write_reg(input logic [5:0] addr, input logic [15:0] data);
        @(posedge clk_ctl);
        reg_addr  <= addr;
        reg_wdata <= data;
        reg_wr    <= 1'b1;
        @(posedge clk_ctl);
        reg_wr    <= 1'b0;
    endtask

    task automatic read_reg(input logic [5:0] addr, output logic [15:0] data);
        @(posedge clk_ctl);
        reg_addr <= addr;
        @(posedge clk_ctl);
        @(posedge clk_ctl);
        data = reg_rdata;
    endtask

    // A slicer more than half a step beyond the last code must end at the end of
    // the range and report it.
    task automatic expect_trim(input string name, input logic [5:0] trim, input real offset,
                               input logic range_fail);
        real found, limit, target;
        found = (trim[5] ? -1.0 : 1.0) * trim[4:0] * TrimStepMv;
        limit = 31.0 * TrimStepMv + 0.5 * TrimStepMv;
        target = offset > limit ? limit : (offset < -limit ? -limit : offset);
        $display("trim %s = %0d (%.1f mV against %.1f mV), range fail %0d", name,
                 $rtoi(found / TrimStepMv), found, offset, range_fail);
        if (found - target > 1.6 * TrimStepMv || target - found > 1.6 * TrimStepMv) begin
            $display("FAIL trim %s is more than one step from the offset", name);
            failures++;
        end
        if (range_fail != (offset > limit || offset < -limit)) begin
            $display("FAIL trim %s range fail bit", name);
            failures++;
        end
    endtask

    task automatic wait_lock(input string what, input real start, input real limit_ns,
                             output real took_ns);
        while (!locked && $realtime - start < limit_ns * 1000.0) @(posedge clk_ctl);
        took_ns = ($realtime - start) / 1000.0;
        if (!locked) begin
            $display("FAIL %s: no lock within %.0f ns", what, limit_ns);
            failures++;
        end else begin
            $display("%s: locked after %.1f ns", what, took_ns);
        end
    endtask

    task automatic count_errors(input string what, input integer span_ns);
        logic [15:0] value;
        integer      drops;
        write_reg(AddrPrbsErrors, '0);
        drops = lock_drops;
        #(span_ns * 1000);
        read_reg(AddrPrbsErrors, value);
        $display("%s: %0d PRBS errors in %0d ns (%0d bits), lock lost %0d times", what, value,
                 span_ns, span_ns * 16, lock_drops - drops);
        if (value != 0 || !locked || lock_drops != drops) begin
            $display("FAIL %s: errors or lock lost", what);
            failures++;
        end
    endtask

    initial begin : run
        real         start, cold_ns, resume_ns, frequency, offset;
        string       scenario;
        logic [15:0] value;
        logic [6:0]  state;

        offset_mv[0] = 9.0;
        offset_mv[1] = -14.2;
        offset_mv[2] = 2.1;
        offset_mv[3] = -30.5;
        void'($value$plusargs("ppm=%f", ppm));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("idle_ns=%d", idle_ns));
        if ($value$plusargs("d0=%f", offset)) offset_mv[0] = offset;
        if ($value$plusargs("d1=%f", offset)) offset_mv[1] = offset;
        if ($value$plusargs("e0=%f", offset)) offset_mv[2] = offset;
        if ($value$plusargs("e1=%f", offset)) offset_mv[3] = offset;
        tx_ui = UnitInterval / (1.0 + ppm * 1e-6);
        state = 7'h7F;
        for (int index = 0; index < 127; index++) begin
            prbs[index] = state[6] ^ state[5];
            state = {state[5:0], prbs[index]};
        end
        $display("run: %.0f ppm, seed %0d, offsets %.1f %.1f %.1f %.1f mV", ppm, seed,
                 offset_mv[0], offset_mv[1], offset_mv[2], offset_mv[3]);

        if (!$value$plusargs("case=%s", scenario)) scenario = "train";
        #10000;
        rst_n = 1'b1;
        #10000;

        // Idle asked for at boot or during the bias wait must reach idle with no
        // hold, since rclk cannot run, and cold training must follow.
        if (scenario == "boot_idle" || scenario == "bias_idle") begin
            if (scenario == "boot_idle") idle_req = 1'b1;
            lane_en = 1'b1;
            start = $realtime;
            if (scenario == "bias_idle") begin
                #5000;
                if (!pd && park && div_rst) idle_req = 1'b1;
                else begin
                    $display("FAIL not in the bias wait 5 ns after lane_en");
                    failures++;
                end
            end
            while (!idle && $realtime - start < 100000.0) @(posedge clk_ctl);
            read_reg(AddrStatus, value);
            $display("%s: idle %0d after %.1f ns, pd %0d park %0d div_rst %0d, ack time-out %0d",
                     scenario, idle, ($realtime - start) / 1000.0, pd, park, div_rst, value[7]);
            if (!idle || !pd || !park || !div_rst || value[7]) begin
                $display("FAIL %s: no clean idle", scenario);
                failures++;
            end
            #200000;
            idle_req = 1'b0;
        end else begin
            lane_en = 1'b1;
        end

        // cold training
        start = $realtime;
        wait_lock("cold training", start, 5000.0, cold_ns);
        read_reg(AddrStatus, value);
        $display("status %h: cal_done %0d, range_fail %b, cal_timeout %0d, cal_fail pin %0d",
                 value, value[5], value[13:10], value[6], cal_fail);
        if (!value[5] || value[6] || cal_fail != |value[13:10]) begin
            $display("FAIL calibration status");
            failures++;
        end
        expect_trim("d0", trim_d0, offset_mv[0], value[10]);
        expect_trim("d1", trim_d1, offset_mv[1], value[11]);
        expect_trim("e0", trim_e0, offset_mv[2], value[12]);
        expect_trim("e1", trim_e1, offset_mv[3], value[13]);
        count_errors("after cold training", 2000);
        read_reg(AddrFrequency, value);
        frequency = $signed(value) / 4096.0;
        $display("frequency register %.3f codes a cycle (%.0f ppm)", frequency,
                 frequency * CodeStep / 1000.0 * 1e6);

        // Idle and resume. A lane that gave up after its last retry stays in its
        // fault state and never reaches idle.
        idle_req = 1'b1;
        start = $realtime;
        while (!idle && $realtime - start < 1000000.0) @(posedge clk_ctl);
        if (idle) begin
            $display("idle after %.1f ns", ($realtime - start) / 1000.0);
        end else begin
            $display("FAIL no idle within 1000 ns of idle_req");
            failures++;
        end
        #(idle_ns * 1000);
        idle_req = 1'b0;
        start = $realtime;
        wait_lock("resume", start, 300.0, resume_ns);
        count_errors("after resume", 2000);

        read_reg(AddrPhase, value);
        $display("phase code %0d, pin faults %0d", value[7:0], code_errors);
        if (code_errors != 0) failures++;
        $display("data clock from the bit centre while locked: %.2f to %.2f ps (%.1f to %.1f codes)",
                 early_ps, late_ps, early_ps / CodeStep, late_ps / CodeStep);
        $display("cold_train_ns = %.1f", cold_ns);
        $display("resume_ns = %.1f", resume_ns);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

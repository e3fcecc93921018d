// Receive lane logic

module rx_logic (
    // control domain
    input  logic        clk_ctl,
    input  logic        rst_n,
    input  logic        lane_en,
    input  logic        idle_req,
    input  logic [5:0]  reg_addr,
    input  logic        reg_wr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic        locked,
    output logic        cal_fail,
    output logic        idle,
    // demuxes
    input  logic        ck2g_d,
    input  logic        ck2g_e,
    input  logic [7:0]  dq,
    input  logic [7:0]  eq,
    // recovered domain
    output logic        rclk,
    output logic [15:0] word,
    // analog controls
    output logic        pd,
    output logic        park,
    output logic        div_rst,
    output logic        cal,
    output logic        sgn_i_d,
    output logic        sgn_q_d,
    output logic [15:0] th_d,
    output logic [2:0]  dl_d,
    output logic        sgn_i_e,
    output logic        sgn_q_e,
    output logic [15:0] th_e,
    output logic [2:0]  dl_e,
    output logic [5:0]  trim_d0,
    output logic [5:0]  trim_d1,
    output logic [5:0]  trim_e0,
    output logic [5:0]  trim_e1
);

    // Words that may still hold samples from before rclk stopped: the capture and
    // pair registers, the word register, the vote register and the PRBS history,
    // with room for the demux outputs.
    localparam int PipeDepth = 8;

    // control domain
    logic        rst_ctl_n;
    logic        lane_en_s, idle_req_s;
    logic [11:0] bias_wait;
    logic [7:0]  cal_settle;
    logic [15:0] cal_timeout;
    logic [7:0]  clock_timeout, ack_timeout;
    logic [15:0] lock_timeout;
    logic [3:0]  retry_limit, retry_count;
    logic        lock_failed, rec_cold;
    logic [35:0] cold_gears, resume_gears;
    logic [7:0]  kp_shifts;
    logic [15:0] ki_cold;
    logic [3:0]  ki_resume;
    logic [7:0]  lock_window, balance_limit, stray_limit;
    logic        trim_override;
    logic [23:0] trim_values;
    logic [3:0]  state_code;
    logic        cal_done, trained, cal_timed_out, ack_timed_out, clock_timed_out;
    logic [3:0]  range_fail;
    logic        hold_ack_s, rec_locked_s, cal_done_s, snap_done_s;
    logic [9:0]  fresh_s;
    logic [15:0] prbs_errors_s;
    logic        snap_request;

    // from the control domain to the recovered domain
    logic        rec_rst_n, rec_sync_rst_n;
    logic        hold;
    logic [1:0]  gear_gray;
    logic [7:0]  loop_kp;
    logic [15:0] loop_ki;
    logic        cal_request;

    // recovered domain
    logic        hold_r, cal_request_r, snap_request_r;
    logic [1:0]  gear_gray_r, gear_r;
    logic [7:0]  loop_kp_r;
    logic [15:0] loop_ki_r;
    logic [7:0]  lock_window_r, balance_limit_r, stray_limit_r;
    logic [47:0] config_meta;
    logic [15:0] word_data, word_edge;
    logic        word_next;
    logic        up, down;
    logic [4:0]  edge_errors;
    logic [7:0]  code, code_next;
    logic [15:0] frequency;
    logic        word_good;
    logic [15:0] prbs_gray;
    logic        rec_locked;
    logic [9:0]  fresh_gray;
    logic        cal_done_r;
    logic [3:0]  cal_high, cal_low;
    logic        snap_done;
    logic [7:0]  snap_code;
    logic [15:0] snap_frequency;

    // control domain: reset, inputs and status from rclk
    sync2 reset_sync (
        .clk(clk_ctl), .rst_n(rst_n), .d(1'b1), .q(rst_ctl_n)
    );

    sync2 #(.WIDTH(2)) input_sync (
        .clk(clk_ctl), .rst_n(rst_ctl_n), .d({lane_en, idle_req}), .q({lane_en_s, idle_req_s})
    );

    sync2 #(.WIDTH(4)) status_sync (
        .clk(clk_ctl), .rst_n(rst_ctl_n),
        .d({hold_r, rec_locked, cal_done_r, snap_done}),
        .q({hold_ack_s, rec_locked_s, cal_done_s, snap_done_s})
    );

    gray_sync #(.WIDTH(10)) fresh_sync (
        .clk(clk_ctl), .rst_n(rst_ctl_n), .gray(fresh_gray), .count(fresh_s)
    );

    gray_sync #(.WIDTH(16)) prbs_sync (
        .clk(clk_ctl), .rst_n(rst_ctl_n), .gray(prbs_gray), .count(prbs_errors_s)
    );

    sequencer #(.PIPE_DEPTH(PipeDepth)) sequencer (
        .clk(clk_ctl), .rst_n(rst_ctl_n), .lane_en(lane_en_s), .idle_req(idle_req_s),
        .bias_wait(bias_wait), .cal_settle(cal_settle), .cal_timeout(cal_timeout),
        .clock_timeout(clock_timeout), .ack_timeout(ack_timeout), .lock_timeout(lock_timeout),
        .retry_limit(retry_limit),
        .cold_gears(cold_gears), .resume_gears(resume_gears), .kp_shifts(kp_shifts),
        .ki_cold(ki_cold), .ki_resume(ki_resume), .lock_window(lock_window),
        .trim_override(trim_override), .trim_values(trim_values),
        .hold_ack(hold_ack_s), .rec_locked(rec_locked_s), .fresh(fresh_s),
        .cal_done_toggle(cal_done_s), .cal_high(cal_high), .cal_low(cal_low),
        .pd(pd), .park(park), .div_rst(div_rst), .cal(cal),
        .trim_d0(trim_d0), .trim_d1(trim_d1), .trim_e0(trim_e0), .trim_e1(trim_e1),
        .rec_rst_n(rec_rst_n), .rec_sync_rst_n(rec_sync_rst_n), .hold(hold),
        .gear_gray(gear_gray), .loop_kp(loop_kp), .loop_ki(loop_ki), .cal_request(cal_request),
        .state_code(state_code), .locked(locked), .idle(idle), .cal_fail(cal_fail),
        .cal_done(cal_done), .trained(trained), .range_fail(range_fail),
        .cal_timed_out(cal_timed_out), .ack_timed_out(ack_timed_out),
        .clock_timed_out(clock_timed_out), .retry_count(retry_count), .lock_failed(lock_failed),
        .rec_cold(rec_cold)
    );

    regs regs (
        .clk(clk_ctl), .rst_n(rst_ctl_n), .addr(reg_addr), .wr(reg_wr), .wdata(reg_wdata),
        .rdata(reg_rdata),
        .bias_wait(bias_wait), .cal_settle(cal_settle), .cal_timeout(cal_timeout),
        .clock_timeout(clock_timeout), .ack_timeout(ack_timeout), .lock_timeout(lock_timeout),
        .retry_limit(retry_limit),
        .cold_gears(cold_gears), .resume_gears(resume_gears), .kp_shifts(kp_shifts),
        .ki_cold(ki_cold), .ki_resume(ki_resume), .lock_window(lock_window),
        .balance_limit(balance_limit), .stray_limit(stray_limit),
        .trim_override(trim_override), .trim_values(trim_values),
        .state_code(state_code), .locked(locked), .idle(idle), .cal_done(cal_done),
        .trained(trained), .range_fail(range_fail), .cal_timed_out(cal_timed_out),
        .ack_timed_out(ack_timed_out), .clock_timed_out(clock_timed_out),
        .retry_count(retry_count), .lock_failed(lock_failed), .rec_cold(rec_cold),
        .trim_d0(trim_d0), .trim_d1(trim_d1), .trim_e0(trim_e0), .trim_e1(trim_e1),
        .fresh(fresh_s),
        .snap_done(snap_done_s), .snap_code(snap_code), .snap_frequency(snap_frequency),
        .snap_request(snap_request), .prbs_errors(prbs_errors_s)
    );

    // recovered domain: controls from clk_ctl, the hold resting high
    sync2 #(.WIDTH(5), .RESET(5'b10000)) control_sync (
        .clk(rclk), .rst_n(rec_rst_n),
        .d({hold, gear_gray, cal_request, snap_request}),
        .q({hold_r, gear_gray_r, cal_request_r, snap_request_r})
    );

    // Loop gains and lock limits, without reset. They are read only once the hold
    // has fallen, many rclk cycles after the clock starts.
    always_ff @(posedge rclk) begin
        config_meta <= {loop_kp, loop_ki, lock_window, balance_limit, stray_limit};
        {loop_kp_r, loop_ki_r, lock_window_r, balance_limit_r, stray_limit_r} <= config_meta;
    end

    deser deser (
        .ck2g_d(ck2g_d), .ck2g_e(ck2g_e), .rst_n(rec_rst_n), .dq(dq), .eq(eq),
        .rclk(rclk), .word_data(word_data), .word_edge(word_edge), .word_next(word_next)
    );

    assign word = word_data;

    bang_bang bang_bang (
        .rclk(rclk), .word_data(word_data), .word_edge(word_edge),
        .word_next(word_next), .up(up), .down(down), .edge_errors(edge_errors)
    );

    // gear 0 to 3 from its Gray code
    assign gear_r = {gear_gray_r[1], gear_gray_r[1] ^ gear_gray_r[0]};

    loop_filter loop_filter (
        .rclk(rclk), .rst_n(rec_rst_n), .hold(hold_r), .up(up), .down(down),
        .kp_shift(loop_kp_r[2*gear_r +: 2]), .ki_shift(loop_ki_r[4*gear_r +: 4]),
        .code(code), .code_next(code_next), .frequency(frequency)
    );

    code_reg code_reg (
        .rclk(rclk), .rst_n(rec_rst_n), .code_next(code_next),
        .sgn_i_d(sgn_i_d), .sgn_q_d(sgn_q_d), .th_d(th_d), .dl_d(dl_d),
        .sgn_i_e(sgn_i_e), .sgn_q_e(sgn_q_e), .th_e(th_e), .dl_e(dl_e)
    );

    prbs7_check prbs7_check (
        .rclk(rclk), .rst_n(rec_rst_n), .sync_rst_n(rec_sync_rst_n), .word(word_data),
        .word_good(word_good), .error_gray(prbs_gray)
    );

    lock_detect #(.PIPE_DEPTH(PipeDepth)) lock_detect (
        .rclk(rclk), .rst_n(rec_sync_rst_n), .up(up), .down(down), .edge_errors(edge_errors),
        .word_good(word_good), .tracking(gear_r == 2'd3), .hold(hold_r),
        .window(lock_window_r), .balance_limit(balance_limit_r), .stray_limit(stray_limit_r),
        .locked(rec_locked), .fresh_gray(fresh_gray)
    );

    cal_count cal_count (
        .rclk(rclk), .rst_n(rec_rst_n), .request(cal_request_r), .word_data(word_data),
        .word_edge(word_edge), .done(cal_done_r), .high(cal_high), .low(cal_low)
    );

    // phase and frequency snapshot for the registers
    always_ff @(posedge rclk or negedge rec_rst_n) begin
        if (!rec_rst_n) begin
            snap_done      <= 1'b0;
            snap_code      <= '0;
            snap_frequency <= '0;
        end else if (snap_request_r != snap_done) begin
            snap_done      <= snap_request_r;
            snap_code      <= code;
            snap_frequency <= frequency;
        end
    end

endmodule

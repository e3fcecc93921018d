// Register block on clk_ctl

module regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [5:0]  addr,
    input  logic        wr,
    input  logic [15:0] wdata,
    output logic [15:0] rdata,

    // configuration
    output logic [11:0] bias_wait,
    output logic [7:0]  cal_settle,
    output logic [15:0] cal_timeout,
    output logic [7:0]  clock_timeout,
    output logic [7:0]  ack_timeout,
    output logic [15:0] lock_timeout,
    output logic [3:0]  retry_limit,
    output logic [35:0] cold_gears,
    output logic [35:0] resume_gears,
    output logic [7:0]  kp_shifts,
    output logic [15:0] ki_cold,
    output logic [3:0]  ki_resume,
    output logic [7:0]  lock_window,
    output logic [7:0]  balance_limit,
    output logic [7:0]  stray_limit,
    output logic        trim_override,
    output logic [23:0] trim_values,

    // status
    input  logic [3:0]  state_code,
    input  logic        locked,
    input  logic        idle,
    input  logic        cal_done,
    input  logic        trained,
    input  logic [3:0]  range_fail,
    input  logic        cal_timed_out,
    input  logic        ack_timed_out,
    input  logic        clock_timed_out,
    input  logic [3:0]  retry_count,
    input  logic        lock_failed,
    input  logic        rec_cold,
    input  logic [5:0]  trim_d0,
    input  logic [5:0]  trim_d1,
    input  logic [5:0]  trim_e0,
    input  logic [5:0]  trim_e1,
    input  logic [9:0]  fresh,

    // phase and frequency snapshot, held still while the toggle crosses
    input  logic        snap_done,
    input  logic [7:0]  snap_code,
    input  logic [15:0] snap_frequency,
    output logic        snap_request,

    // PRBS error count, synchronised
    input  logic [15:0] prbs_errors
);

    localparam logic [5:0] AddrStatus      = 6'h00;
    localparam logic [5:0] AddrBiasWait    = 6'h01;
    localparam logic [5:0] AddrCalSettle   = 6'h02;
    localparam logic [5:0] AddrCalTimeout  = 6'h03;
    localparam logic [5:0] AddrTimeouts    = 6'h04;
    localparam logic [5:0] AddrLockTimeout = 6'h05;
    localparam logic [5:0] AddrColdGear8   = 6'h06;
    localparam logic [5:0] AddrColdGear4   = 6'h07;
    localparam logic [5:0] AddrColdGear2   = 6'h08;
    localparam logic [5:0] AddrResumeGear8 = 6'h09;
    localparam logic [5:0] AddrResumeGear4 = 6'h0A;
    localparam logic [5:0] AddrResumeGear2 = 6'h0B;
    localparam logic [5:0] AddrKp          = 6'h0C;
    localparam logic [5:0] AddrKiCold      = 6'h0D;
    localparam logic [5:0] AddrKiResume    = 6'h0E;
    localparam logic [5:0] AddrLock        = 6'h0F;
    localparam logic [5:0] AddrStray       = 6'h10;
    localparam logic [5:0] AddrTrimD       = 6'h11;
    localparam logic [5:0] AddrTrimE       = 6'h12;
    localparam logic [5:0] AddrTrimControl = 6'h13;
    localparam logic [5:0] AddrPhase       = 6'h14;
    localparam logic [5:0] AddrFrequency   = 6'h15;
    localparam logic [5:0] AddrPrbsErrors  = 6'h16;
    localparam logic [5:0] AddrFresh       = 6'h17;
    localparam logic [5:0] AddrRetry       = 6'h18;

    logic [11:0] cold_gear8, cold_gear4, cold_gear2;
    logic [11:0] resume_gear8, resume_gear4, resume_gear2;
    logic [15:0] status;
    logic [15:0] trim_d_word, trim_e_word;
    logic [7:0]  phase_code;
    logic [15:0] frequency;
    logic [15:0] prbs_base;
    logic [15:0] read_value;

    // writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bias_wait     <= 12'd10;
            cal_settle    <= 8'd16;
            cal_timeout   <= 16'd1000;
            clock_timeout <= 8'd64;
            ack_timeout   <= 8'd32;
            lock_timeout  <= 16'd1000;
            retry_limit   <= 4'd2;
            cold_gear8    <= 12'd200;
            cold_gear4    <= 12'd150;
            cold_gear2    <= 12'd100;
            resume_gear8  <= 12'd16;
            resume_gear4  <= 12'd8;
            resume_gear2  <= 12'd8;
            kp_shifts     <= 8'h1B;
            ki_cold       <= 16'h3578;
            ki_resume     <= 4'd3;
            lock_window   <= 8'd32;
            balance_limit <= 8'd16;
            stray_limit   <= 8'd2;
            trim_override <= 1'b0;
            trim_values   <= '0;
        end else if (wr) begin
            case (addr)
                AddrBiasWait:    bias_wait            <= wdata[11:0];
                AddrCalSettle:   cal_settle           <= wdata[7:0];
                AddrCalTimeout:  cal_timeout          <= wdata;
                AddrTimeouts:    {ack_timeout, clock_timeout} <= wdata;
                AddrLockTimeout: lock_timeout         <= wdata;
                AddrColdGear8:   cold_gear8           <= wdata[11:0];
                AddrColdGear4:   cold_gear4           <= wdata[11:0];
                AddrColdGear2:   cold_gear2           <= wdata[11:0];
                AddrResumeGear8: resume_gear8         <= wdata[11:0];
                AddrResumeGear4: resume_gear4         <= wdata[11:0];
                AddrResumeGear2: resume_gear2         <= wdata[11:0];
                AddrKp:          kp_shifts            <= wdata[7:0];
                AddrKiCold:      ki_cold              <= wdata;
                AddrKiResume:    ki_resume            <= wdata[3:0];
                AddrLock:        {balance_limit, lock_window} <= wdata;
                AddrStray:       stray_limit          <= wdata[7:0];
                AddrTrimD:       trim_values[11:0]    <= {wdata[13:8], wdata[5:0]};
                AddrTrimE:       trim_values[23:12]   <= {wdata[13:8], wdata[5:0]};
                AddrTrimControl: trim_override        <= wdata[0];
                AddrRetry:       retry_limit          <= wdata[3:0];
                default: ;
            endcase
        end
    end

    // Copy the snapshot when its toggle has come back, then ask for the next.
    // The copies are cleared with the recovered domain's cold reset, which the
    // lane's power-down and a cold retry assert.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase_code   <= '0;
            frequency    <= '0;
            snap_request <= 1'b0;
        end else if (rec_cold) begin
            phase_code   <= '0;
            frequency    <= '0;
            snap_request <= 1'b0;
        end else if (snap_done == snap_request) begin
            phase_code   <= snap_code;
            frequency    <= snap_frequency;
            snap_request <= !snap_request;
        end
    end

    // a write to the count clears it
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            prbs_base <= '0;
        else if (rec_cold)
            prbs_base <= '0;
        else if (wr && addr == AddrPrbsErrors)
            prbs_base <= prbs_errors;
    end

    assign cold_gears   = {cold_gear2, cold_gear4, cold_gear8};
    assign resume_gears = {resume_gear2, resume_gear4, resume_gear8};

    // read words
    assign status = {lock_failed, trained, range_fail, idle, clock_timed_out, ack_timed_out,
                     cal_timed_out, cal_done, locked, state_code};
    assign trim_d_word = {2'd0, trim_d1, 2'd0, trim_d0};
    assign trim_e_word = {2'd0, trim_e1, 2'd0, trim_e0};

    // registered read
    always_comb begin
        case (addr)
            AddrStatus:      read_value = status;
            AddrBiasWait:    read_value = {4'd0, bias_wait};
            AddrCalSettle:   read_value = {8'd0, cal_settle};
            AddrCalTimeout:  read_value = cal_timeout;
            AddrTimeouts:    read_value = {ack_timeout, clock_timeout};
            AddrLockTimeout: read_value = lock_timeout;
            AddrColdGear8:   read_value = {4'd0, cold_gear8};
            AddrColdGear4:   read_value = {4'd0, cold_gear4};
            AddrColdGear2:   read_value = {4'd0, cold_gear2};
            AddrResumeGear8: read_value = {4'd0, resume_gear8};
            AddrResumeGear4: read_value = {4'd0, resume_gear4};
            AddrResumeGear2: read_value = {4'd0, resume_gear2};
            AddrKp:          read_value = {8'd0, kp_shifts};
            AddrKiCold:      read_value = ki_cold;
            AddrKiResume:    read_value = {12'd0, ki_resume};
            AddrLock:        read_value = {balance_limit, lock_window};
            AddrStray:       read_value = {8'd0, stray_limit};
            AddrTrimD:       read_value = trim_d_word;
            AddrTrimE:       read_value = trim_e_word;
            AddrTrimControl: read_value = {15'd0, trim_override};
            AddrPhase:       read_value = {8'd0, phase_code};
            AddrFrequency:   read_value = frequency;
            AddrPrbsErrors:  read_value = prbs_errors - prbs_base;
            AddrFresh:       read_value = {6'd0, fresh};
            AddrRetry:       read_value = {4'd0, retry_count, 4'd0, retry_limit};
            default:         read_value = '0;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rdata <= '0;
        else        rdata <= read_value;
    end

endmodule

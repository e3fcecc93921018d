// Training sequencer: power, calibration, acquisition, idle and resume

module sequencer #(
    parameter int PIPE_DEPTH = 8
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        lane_en,
    input  logic        idle_req,

    // configuration
    input  logic [11:0] bias_wait,
    input  logic [7:0]  cal_settle,
    input  logic [15:0] cal_timeout,
    input  logic [7:0]  clock_timeout,
    input  logic [7:0]  ack_timeout,
    input  logic [15:0] lock_timeout,
    input  logic [3:0]  retry_limit,
    input  logic [35:0] cold_gears,
    input  logic [35:0] resume_gears,
    input  logic [7:0]  kp_shifts,
    input  logic [15:0] ki_cold,
    input  logic [3:0]  ki_resume,
    input  logic [7:0]  lock_window,
    input  logic        trim_override,
    input  logic [23:0] trim_values,

    // from the recovered domain, synchronised
    input  logic        hold_ack,
    input  logic        rec_locked,
    input  logic [9:0]  fresh,
    input  logic        cal_done_toggle,
    // held still while the toggle crosses
    input  logic [3:0]  cal_high,
    input  logic [3:0]  cal_low,

    // analog controls
    output logic        pd,
    output logic        park,
    output logic        div_rst,
    output logic        cal,
    output logic [5:0]  trim_d0,
    output logic [5:0]  trim_d1,
    output logic [5:0]  trim_e0,
    output logic [5:0]  trim_e1,

    // to the recovered domain
    output logic        rec_rst_n,
    output logic        rec_sync_rst_n,
    output logic        hold,
    output logic [1:0]  gear_gray,
    output logic [7:0]  loop_kp,
    output logic [15:0] loop_ki,
    output logic        cal_request,

    // status
    output logic [3:0]  state_code,
    output logic        locked,
    output logic        idle,
    output logic        cal_fail,
    output logic        cal_done,
    output logic        trained,
    output logic [3:0]  range_fail,
    output logic        cal_timed_out,
    output logic        ack_timed_out,
    output logic        clock_timed_out,
    output logic [3:0]  retry_count,
    output logic        lock_failed,
    output logic        rec_cold
);

    typedef enum logic [3:0] {
        OFF         = 4'd0,
        BIAS        = 4'd1,
        UNPARK      = 4'd2,
        RELEASE     = 4'd3,
        CAL_SETTLE  = 4'd4,
        CAL_MEASURE = 4'd5,
        ACQUIRE     = 4'd6,
        LOCK_WAIT   = 4'd7,
        TRACK       = 4'd8,
        HOLD        = 4'd9,
        CLEAR       = 4'd10,
        IDLE        = 4'd11,
        FAULT       = 4'd12,
        RESTART     = 4'd13,
        LOCK_FAULT  = 4'd14
    } state_t;

    // cycles from park low to div_rst low, of the idle clear, and with the
    // dividers held before a retry releases them
    localparam logic [15:0] UnparkWait  = 16'd3;
    localparam logic [15:0] ClearWait   = 16'd3;
    localparam logic [15:0] RestartWait = 16'd3;
    // recovered-domain words that show rclk runs
    localparam logic [9:0]  RunningWords = 10'd4;
    // calibration steps: sign, five magnitude bits, final check
    localparam logic [2:0]  CheckStep = 3'd6;

    state_t      state;
    logic [15:0] timer;
    logic [15:0] cal_timer;
    logic [1:0]  gear;
    logic        resume;
    logic        retry;
    logic        release_locked;
    logic [3:0]  recent_retries;
    logic        cal_ended;
    logic [35:0] gear_lengths;
    logic [2:0]  cal_step;
    logic [5:0]  code [4];
    logic [3:0]  lean_same;
    logic [10:0] lock_words;
    logic        idle_entry, timer_done, rclk_running, measure_done;

    // length of gear 0 to 3 (steps of 8, 4, 2 and 1 codes)
    function automatic logic [15:0] gear_length(input logic [35:0] gears, input logic [1:0] index);
        return {4'd0, gears[12*index +: 12]};
    endfunction

    assign timer_done   = timer == '0;
    assign cal_ended    = cal_done || cal_timed_out;
    assign gear_lengths = resume ? resume_gears : cold_gears;
    assign rclk_running = fresh >= RunningWords;
    assign measure_done = cal_done_toggle == cal_request;
    assign lock_words   = 11'(PIPE_DEPTH) + {3'd0, lock_window};
    assign idle_entry   = idle_req && (state == BIAS || state == UNPARK || state == RELEASE ||
                                       state == CAL_SETTLE || state == CAL_MEASURE ||
                                       state == ACQUIRE || state == LOCK_WAIT || state == TRACK);

    // a slicer that still leans the way its sign says has offset left
    for (genvar slicer = 0; slicer < 4; slicer++) begin : lean
        assign lean_same[slicer] = code[slicer][5] ? cal_low[slicer] : cal_high[slicer];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= OFF;
            timer           <= '0;
            cal_timer       <= '0;
            gear            <= '0;
            resume          <= 1'b0;
            retry           <= 1'b0;
            release_locked  <= 1'b0;
            recent_retries  <= '0;
            cal_step        <= '0;
            for (int slicer = 0; slicer < 4; slicer++) code[slicer] <= '0;
            pd              <= 1'b1;
            park            <= 1'b1;
            div_rst         <= 1'b1;
            cal             <= 1'b0;
            rec_rst_n       <= 1'b0;
            rec_sync_rst_n  <= 1'b0;
            hold            <= 1'b1;
            cal_request     <= 1'b0;
            locked          <= 1'b0;
            idle            <= 1'b0;
            cal_done        <= 1'b0;
            trained         <= 1'b0;
            range_fail      <= '0;
            cal_timed_out   <= 1'b0;
            ack_timed_out   <= 1'b0;
            clock_timed_out <= 1'b0;
            retry_count     <= '0;
            lock_failed     <= 1'b0;
        end else begin
            if (!timer_done) timer <= timer - 16'd1;

            if (!lane_en) begin
                // power down and reset the recovered domain
                state          <= OFF;
                pd             <= 1'b1;
                park           <= 1'b1;
                div_rst        <= 1'b1;
                cal            <= 1'b0;
                rec_rst_n      <= 1'b0;
                rec_sync_rst_n <= 1'b0;
                hold           <= 1'b1;
                gear           <= '0;
                cal_request    <= 1'b0;
                locked         <= 1'b0;
                idle           <= 1'b0;
                retry          <= 1'b0;
            end else if (idle_entry) begin
                // the hold is skipped while rclk cannot run
                locked <= 1'b0;
                hold   <= 1'b1;
                retry  <= 1'b0;
                if (div_rst) begin
                    state <= CLEAR;
                    timer <= ClearWait;
                end else begin
                    state <= HOLD;
                    timer <= {8'd0, ack_timeout};
                end
            end else begin
                case (state)
                    OFF: begin
                        // cold training, or straight to idle when it is asked for at once
                        if (idle_req) begin
                            state <= CLEAR;
                            timer <= ClearWait;
                        end else begin
                            state          <= BIAS;
                            timer          <= {4'd0, bias_wait};
                            pd             <= 1'b0;
                            rec_sync_rst_n <= 1'b1;
                        end
                        rec_rst_n       <= 1'b1;
                        resume          <= 1'b0;
                        cal_done        <= 1'b0;
                        trained         <= 1'b0;
                        range_fail      <= '0;
                        cal_timed_out   <= 1'b0;
                        ack_timed_out   <= 1'b0;
                        clock_timed_out <= 1'b0;
                        retry_count     <= '0;
                        recent_retries  <= '0;
                        lock_failed     <= 1'b0;
                    end

                    BIAS: if (timer_done) begin
                        state <= UNPARK;
                        timer <= UnparkWait;
                        park  <= 1'b0;
                    end

                    UNPARK: if (timer_done) begin
                        state          <= RELEASE;
                        timer          <= {8'd0, clock_timeout};
                        div_rst        <= 1'b0;
                        release_locked <= 1'b0;
                    end

                    RELEASE: begin
                        if (rclk_running) begin
                            // a calibration that ended, by its check or its time-out, is never repeated
                            if (!cal_ended && !trim_override) begin
                                state     <= CAL_SETTLE;
                                timer     <= {8'd0, cal_settle};
                                cal_timer <= cal_timeout;
                                cal_step  <= '0;
                                cal       <= 1'b1;
                                for (int slicer = 0; slicer < 4; slicer++) code[slicer] <= '0;
                            end else begin
                                state <= ACQUIRE;
                                hold  <= 1'b0;
                                gear  <= '0;
                                timer <= gear_length(gear_lengths, 2'd0);
                            end
                        end else if (timer_done) begin
                            state           <= FAULT;
                            clock_timed_out <= 1'b1;
                            pd              <= 1'b1;
                            park            <= 1'b1;
                            div_rst         <= 1'b1;
                        end
                    end

                    CAL_SETTLE, CAL_MEASURE: begin
                        cal_timer <= cal_timer - 16'd1;
                        if (cal_timer == '0) begin
                            // go on with the trims as they are
                            state         <= ACQUIRE;
                            cal_timed_out <= 1'b1;
                            cal           <= 1'b0;
                            hold          <= 1'b0;
                            gear          <= '0;
                            timer         <= gear_length(gear_lengths, 2'd0);
                        end else if (state == CAL_SETTLE) begin
                            // ask only when no earlier request is outstanding
                            if (timer_done && measure_done) begin
                                state       <= CAL_MEASURE;
                                cal_request <= !cal_request;
                            end
                        end else if (measure_done) begin
                            if (cal_step == '0) begin
                                // sign from the decisions at code 0, then the top magnitude bit
                                for (int slicer = 0; slicer < 4; slicer++)
                                    code[slicer] <= {cal_low[slicer], 5'b10000};
                            end else if (cal_step != CheckStep) begin
                                for (int slicer = 0; slicer < 4; slicer++) begin
                                    if (!lean_same[slicer])
                                        code[slicer][3'd5 - cal_step] <= 1'b0;
                                    if (cal_step != 3'd5)
                                        code[slicer][3'd4 - cal_step] <= 1'b1;
                                end
                            end
                            if (cal_step == CheckStep) begin
                                for (int slicer = 0; slicer < 4; slicer++)
                                    range_fail[slicer] <= code[slicer][4:0] == 5'd31 && lean_same[slicer];
                                state    <= ACQUIRE;
                                cal_done <= 1'b1;
                                cal      <= 1'b0;
                                hold     <= 1'b0;
                                gear     <= '0;
                                timer    <= gear_length(gear_lengths, 2'd0);
                            end else begin
                                state    <= CAL_SETTLE;
                                cal_step <= cal_step + 3'd1;
                                timer    <= {8'd0, cal_settle};
                            end
                        end
                    end

                    ACQUIRE: if (timer_done) begin
                        gear <= gear + 2'd1;
                        if (gear == 2'd2) begin
                            state <= LOCK_WAIT;
                            timer <= lock_timeout;
                        end else begin
                            timer <= gear_length(gear_lengths, gear + 2'd1);
                        end
                    end

                    LOCK_WAIT: begin
                        if (rec_locked && {1'b0, fresh} > lock_words) begin
                            state            <= TRACK;
                            locked           <= 1'b1;
                            trained          <= 1'b1;
                            release_locked   <= 1'b1;
                            recent_retries   <= '0;
                        end else if (timer_done && release_locked) begin
                            // A release that has locked is on the bit map, so a lock lost
                            // in tracking starts the gears again from the present frequency.
                            state <= ACQUIRE;
                            gear  <= '0;
                            timer <= gear_length(gear_lengths, 2'd0);
                        end else if (timer_done) begin
                            hold <= 1'b1;
                            if (recent_retries >= retry_limit) begin
                                // give up, powered down and parked as after a clock fault
                                state       <= LOCK_FAULT;
                                lock_failed <= 1'b1;
                                pd          <= 1'b1;
                                park        <= 1'b1;
                                div_rst     <= 1'b1;
                            end else begin
                                // Stop the dividers and release them again, because a
                                // slipped release holds a word one cycle off the bit map.
                                state            <= HOLD;
                                timer            <= {8'd0, ack_timeout};
                                retry            <= 1'b1;
                                recent_retries   <= recent_retries + 4'd1;
                                if (retry_count != 4'hF) retry_count <= retry_count + 4'd1;
                            end
                        end
                    end

                    TRACK: if (!rec_locked) begin
                        state  <= LOCK_WAIT;
                        timer  <= lock_timeout;
                        locked <= 1'b0;
                    end

                    HOLD: begin
                        if (hold_ack || timer_done) begin
                            if (!hold_ack) ack_timed_out <= 1'b1;
                            state <= CLEAR;
                            timer <= ClearWait;
                        end
                    end

                    CLEAR: begin
                        // clear lock, vote and PRBS sync while rclk still runs
                        rec_sync_rst_n <= 1'b0;
                        cal            <= 1'b0;
                        gear           <= '0;
                        if (timer_done) begin
                            park    <= 1'b1;
                            div_rst <= 1'b1;
                            if (retry) begin
                                // a cold retry starts the recovered domain from its cold reset
                                state <= RESTART;
                                timer <= RestartWait;
                                if (!resume) rec_rst_n <= 1'b0;
                            end else begin
                                state <= IDLE;
                                idle  <= 1'b1;
                                pd    <= 1'b1;
                            end
                        end
                    end

                    RESTART: if (timer_done) begin
                        // release the resets with the dividers held, and park before div_rst
                        state          <= UNPARK;
                        timer          <= UnparkWait;
                        park           <= 1'b0;
                        rec_rst_n      <= 1'b1;
                        rec_sync_rst_n <= 1'b1;
                        retry          <= 1'b0;
                    end

                    IDLE: if (!idle_req) begin
                        // resume, releasing the idle reset while rclk is stopped
                        state          <= BIAS;
                        timer          <= {4'd0, bias_wait};
                        idle           <= 1'b0;
                        pd             <= 1'b0;
                        rec_sync_rst_n <= 1'b1;
                        resume         <= trained;
                    end

                    FAULT, LOCK_FAULT: ;

                    default: state <= OFF;
                endcase
            end
        end
    end

    // Every trim pin comes from its own flip-flop. The gains are set here so that
    // they cross as plain registers.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim_d0   <= '0;
            trim_d1   <= '0;
            trim_e0   <= '0;
            trim_e1   <= '0;
            gear_gray <= '0;
            loop_kp   <= '0;
            loop_ki   <= '0;
            cal_fail  <= 1'b0;
        end else begin
            trim_d0   <= trim_override ? trim_values[5:0]   : code[0];
            trim_d1   <= trim_override ? trim_values[11:6]  : code[1];
            trim_e0   <= trim_override ? trim_values[17:12] : code[2];
            trim_e1   <= trim_override ? trim_values[23:18] : code[3];
            gear_gray <= gear ^ (gear >> 1);
            loop_kp   <= kp_shifts;
            loop_ki   <= resume ? {ki_cold[15:12], ki_resume, ki_resume, ki_resume} : ki_cold;
            cal_fail  <= |range_fail || cal_timed_out;
        end
    end

    assign state_code = state;

    // the states in which rec_rst_n is low, for the register block
    assign rec_cold = state == OFF || (state == RESTART && !resume);

endmodule

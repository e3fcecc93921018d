// Lock detector over windows of fresh words

module lock_detect #(
    parameter int PIPE_DEPTH = 8
) (
    input  logic       rclk,
    input  logic       rst_n,
    input  logic       up,
    input  logic       down,
    input  logic [4:0] edge_errors,
    input  logic       word_good,
    input  logic       tracking,
    input  logic       hold,
    input  logic [7:0] window,
    input  logic [7:0] balance_limit,
    input  logic [7:0] stray_limit,
    output logic       locked,
    output logic [9:0] fresh_gray
);

    logic [9:0]        fresh, fresh_next;
    logic              active, last;
    logic [7:0]        count;
    logic signed [9:0] balance, balance_next, balance_size;
    logic [8:0]        strays, strays_next;
    logic [7:0]        votes, votes_next;
    logic              good, good_next, judged, pass, missed;

    // fresh words since the release, and the sums of a window
    always_comb begin
        fresh_next = fresh + {9'd0, fresh != 10'h3FF};
        active = tracking && !hold && fresh >= 10'(PIPE_DEPTH);
        last   = count == window - 8'd1;

        balance_next = balance + (up ? 10'sd1 : 10'sd0) - (down ? 10'sd1 : 10'sd0);
        balance_size = balance_next < 0 ? -balance_next : balance_next;
        strays_next  = strays + {4'd0, edge_errors};
        if (strays_next < strays) strays_next = '1;
        votes_next   = votes + {7'd0, up || down};
        good_next    = good && word_good;

        // A new lock needs clean PRBS7. Once locked, the lane keeps lock on
        // other traffic, and a quarter of the words must then vote so that a
        // line stuck at one level still loses it.
        judged = locked ? votes_next >= (window >> 2) : good_next;
        pass = judged && balance_size <= $signed({2'b00, balance_limit}) &&
               strays_next <= {1'b0, stray_limit};
    end

    always_ff @(posedge rclk or negedge rst_n) begin
        if (!rst_n) begin
            fresh      <= '0;
            fresh_gray <= '0;
        end else begin
            fresh      <= fresh_next;
            fresh_gray <= fresh_next ^ (fresh_next >> 1);
        end
    end

    // Judge each window of words in the tracking gear. Lock is lost after two
    // failed windows in a row.
    always_ff @(posedge rclk or negedge rst_n) begin
        if (!rst_n) begin
            locked <= 1'b0;
            missed <= 1'b0;
        end else if (!active) begin
            locked <= 1'b0;
            missed <= 1'b0;
        end else if (last) begin
            locked <= pass || (locked && !missed);
            missed <= !pass && locked && !missed;
        end
    end

    // The window's sums carry no reset. The detector is inactive after a reset,
    // because fresh starts from zero, and every inactive cycle clears them.
    always_ff @(posedge rclk) begin
        if (!active || last) begin
            count   <= '0;
            balance <= '0;
            strays  <= '0;
            votes   <= '0;
            good    <= 1'b1;
        end else begin
            count   <= count + 8'd1;
            balance <= balance_next;
            strays  <= strays_next;
            votes   <= votes_next;
            good    <= good_next;
        end
    end

endmodule

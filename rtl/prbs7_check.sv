// Self-synchronising PRBS7 checker with a Gray-coded error count

module prbs7_check (
    input  logic        rclk,
    input  logic        rst_n,
    input  logic        sync_rst_n,
    input  logic [15:0] word,
    output logic        word_good,
    output logic [15:0] error_gray
);

    // clean words before sync, and the most errors a synchronised word may show
    localparam logic [1:0] SyncWords = 2'd2;
    localparam logic [4:0] LossErrors = 5'd4;

    logic [15:0] expected, mismatch;
    logic [6:0]  state, seed;
    logic [4:0]  errors;
    logic        synced;
    logic [1:0]  clean_words;
    logic [7:0]  pending;
    logic [15:0] error_count, error_count_next;
    logic        count_one;
    logic [8:0]  pending_sum;

    // Until sync the generator restarts every word from the last seven bits
    // received, so a clean word is one that follows the polynomial. After sync it
    // runs free and every differing bit is one bit error.
    assign seed = {word[9], word[10], word[11], word[12], word[13], word[14], word[15]};

    prbs7_gen generator (
        .clk(rclk), .rst_n(sync_rst_n), .load(!synced), .seed(seed),
        .bits(expected), .state(state)
    );

    always_comb begin
        mismatch = word ^ expected;
        errors = '0;
        for (int bit_index = 0; bit_index < 16; bit_index++)
            errors = errors + {4'd0, mismatch[bit_index]};
    end

    // an all-zero state also follows the polynomial, so it never counts as clean
    always_ff @(posedge rclk or negedge sync_rst_n) begin
        if (!sync_rst_n) begin
            synced      <= 1'b0;
            clean_words <= '0;
            word_good   <= 1'b0;
        end else begin
            word_good <= synced && errors == '0;
            if (!synced) begin
                if (errors == '0 && state != '0) begin
                    clean_words <= clean_words + 2'd1;
                    if (clean_words + 2'd1 >= SyncWords) synced <= 1'b1;
                end else begin
                    clean_words <= '0;
                end
            end else if (errors > LossErrors) begin
                synced      <= 1'b0;
                clean_words <= '0;
            end
        end
    end

    // The count crosses in Gray code, so it may step by one a cycle only. Errors
    // wait in a buffer of 255 and drain at one a cycle.
    always_comb begin
        count_one = pending != '0 && error_count != 16'hFFFF;
        error_count_next = error_count + {15'd0, count_one};
        pending_sum = {1'b0, pending} - {8'd0, count_one};
        if (synced) pending_sum = pending_sum + {4'd0, errors};
    end

    always_ff @(posedge rclk or negedge rst_n) begin
        if (!rst_n) begin
            pending     <= '0;
            error_count <= '0;
            error_gray  <= '0;
        end else begin
            if (pending_sum > 9'd255) pending <= 8'd255;
            else                      pending <= pending_sum[7:0];
            error_count <= error_count_next;
            error_gray  <= error_count_next ^ (error_count_next >> 1);
        end
    end

endmodule

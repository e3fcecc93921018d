// Bang-bang phase detector, 16 votes a word

module bang_bang (
    input  logic        rclk,
    input  logic [15:0] word_data,
    input  logic [15:0] word_edge,
    input  logic        word_next,
    output logic        up,
    output logic        down,
    output logic [4:0]  edge_errors
);

    logic [16:0] data;
    logic [15:0] early, late, stray;
    logic [4:0]  early_count, late_count, stray_count;

    // An edge sample equal to the earlier bit means the clock is early, so the
    // code must rise. An edge sample between two equal bits that differs from
    // them cannot come from a correctly paired edge word.
    always_comb begin
        data = {word_next, word_data};
        for (int bit_index = 0; bit_index < 16; bit_index++) begin
            early[bit_index] = (data[bit_index] != data[bit_index+1]) &&
                               (word_edge[bit_index] == data[bit_index]);
            late[bit_index]  = (data[bit_index] != data[bit_index+1]) &&
                               (word_edge[bit_index] == data[bit_index+1]);
            stray[bit_index] = (data[bit_index] == data[bit_index+1]) &&
                               (word_edge[bit_index] != data[bit_index]);
        end
    end

    // count the votes
    always_comb begin
        early_count = '0;
        late_count  = '0;
        stray_count = '0;
        for (int bit_index = 0; bit_index < 16; bit_index++) begin
            early_count = early_count + {4'd0, early[bit_index]};
            late_count  = late_count + {4'd0, late[bit_index]};
            stray_count = stray_count + {4'd0, stray[bit_index]};
        end
    end

    // Majority sign, without reset. The loop and the lock detector read it only
    // after the hold has fallen.
    always_ff @(posedge rclk) begin
        up          <= early_count > late_count;
        down        <= late_count > early_count;
        edge_errors <= stray_count;
    end

endmodule

// Decision counts of the four slicers for calibration

module cal_count (
    input  logic        rclk,
    input  logic        rst_n,
    input  logic        request,
    input  logic [15:0] word_data,
    input  logic [15:0] word_edge,
    output logic        done,
    output logic [3:0]  high,
    output logic [3:0]  low
);

    // 64 decisions of each slicer, 8 a word
    localparam logic [2:0] LastWord = 3'd7;

    logic       busy;
    logic [2:0] words;
    logic [6:0] ones [4];
    logic [3:0] word_ones [4];

    // D0 takes the even data bits, D1 the odd, E0 and E1 the edge bits alike
    always_comb begin
        for (int slicer = 0; slicer < 4; slicer++) word_ones[slicer] = '0;
        for (int bit_index = 0; bit_index < 16; bit_index += 2) begin
            word_ones[0] = word_ones[0] + {3'd0, word_data[bit_index]};
            word_ones[1] = word_ones[1] + {3'd0, word_data[bit_index+1]};
            word_ones[2] = word_ones[2] + {3'd0, word_edge[bit_index]};
            word_ones[3] = word_ones[3] + {3'd0, word_edge[bit_index+1]};
        end
    end

    // A new request is a change of the toggle. The results stay still until the
    // answering toggle has crossed back.
    always_ff @(posedge rclk or negedge rst_n) begin
        if (!rst_n) begin
            busy <= 1'b0;
            done <= 1'b0;
        end else if (!busy) begin
            if (request != done) busy <= 1'b1;
        end else if (words == LastWord) begin
            busy <= 1'b0;
            done <= request;
        end
    end

    // The counts and results carry no reset. Every request clears the counts,
    // and the sequencer reads the results only after the answering toggle.
    always_ff @(posedge rclk) begin
        if (!busy) begin
            if (request != done) begin
                words <= '0;
                for (int slicer = 0; slicer < 4; slicer++) ones[slicer] <= '0;
            end
        end else begin
            words <= words + 3'd1;
            for (int slicer = 0; slicer < 4; slicer++)
                ones[slicer] <= ones[slicer] + {3'd0, word_ones[slicer]};
            if (words == LastWord) begin
                for (int slicer = 0; slicer < 4; slicer++) begin
                    high[slicer] <= ones[slicer] + {3'd0, word_ones[slicer]} > 7'd32;
                    low[slicer]  <= ones[slicer] + {3'd0, word_ones[slicer]} < 7'd32;
                end
            end
        end
    end

endmodule

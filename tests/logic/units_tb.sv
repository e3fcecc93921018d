// Decode and PRBS7 generator dump for comparison with the Python reference

`timescale 1ps / 1ps

module units_tb;

    logic        rclk = 1'b0;
    logic        rst_n = 1'b1;
    logic [7:0]  code_next = '0;
    logic        sgn_i_d, sgn_q_d, sgn_i_e, sgn_q_e;
    logic [15:0] th_d, th_e;
    logic [2:0]  dl_d, dl_e;
    logic [15:0] bits;
    logic [6:0]  state;

    code_reg decode (.*);

    prbs7_gen generator (
        .clk(rclk), .rst_n(rst_n), .load(1'b0), .seed(7'd0), .bits(bits), .state(state)
    );

    task automatic tick;
        #500 rclk = 1'b1;
        #500 rclk = 1'b0;
    endtask

    // one line a code: data pins, then edge pins, vectors from the top bit down
    initial begin
        #10 rst_n = 1'b0;
        #100;
        $display("reset %b %b %b %b %b %b %b %b", sgn_i_d, sgn_q_d, th_d, dl_d,
                 sgn_i_e, sgn_q_e, th_e, dl_e);
        rst_n = 1'b1;
        for (int code = 0; code < 256; code++) begin
            code_next = 8'(code);
            tick();
            $display("code %0d %b %b %b %b %b %b %b %b", code, sgn_i_d, sgn_q_d, th_d, dl_d,
                     sgn_i_e, sgn_q_e, th_e, dl_e);
        end

        // generator words from its reset state, oldest bit first
        rst_n = 1'b0;
        #100 rst_n = 1'b1;
        for (int word_index = 0; word_index < 8; word_index++) begin
            $display("prbs %b", bits);
            tick();
        end
        $finish;
    end

endmodule

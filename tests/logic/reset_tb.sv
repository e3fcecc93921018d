// Reset test: every output known with the recovered clocks held still

`timescale 1ps / 1ps

module reset_tb;

    logic        clk_ctl = 1'b0;
    logic        rst_n;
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

    // only the control clock runs
    always #500 clk_ctl = !clk_ctl;

    logic [105:0] outputs;
    assign outputs = {reg_rdata, locked, cal_fail, idle, rclk, word, pd, park, div_rst, cal,
                      sgn_i_d, sgn_q_d, th_d, dl_d, sgn_i_e, sgn_q_e, th_e, dl_e,
                      trim_d0, trim_d1, trim_e0, trim_e1};

    logic [105:0] unknown = '0;

    task automatic check(input string when);
        integer count;
        count = 0;
        for (int bit_index = 0; bit_index < $bits(outputs); bit_index++) begin
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                count++;
                unknown[bit_index] = 1'b1;
            end
        end
        $display("%s: %0d of %0d output bits unknown", when, count, $bits(outputs));
    endtask

    initial begin
        rst_n = 1'b0;

        // check in reset, then after release with the lane off and on
        #20000;
        check("rst_n low");
        rst_n = 1'b1;
        #20000;
        check("rst_n released, lane_en low");
        lane_en = 1'b1;
        #300000;
        check("lane_en high for 300 ns");
        idle_req = 1'b1;
        #100000;
        check("idle_req high for 100 ns");

        $display("checked_bits = %0d", $bits(outputs));
        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule

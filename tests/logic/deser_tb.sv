// Deserialiser toggles after a runt edge at a clock restart

`timescale 1ps / 1ps

module deser_tb;

    logic        ck2g_d = 1'b0;
    logic        ck2g_e = 1'b0;
    logic        rst_n = 1'b1;
    logic [7:0]  dq = '0;
    logic [7:0]  eq = '0;
    logic        rclk;
    logic [15:0] word_data, word_edge;
    logic        word_next;

    integer out_of_step = 0;

    deser dut (.*);

    task automatic ck2g_d_cycle;
        #250 ck2g_d = 1'b1;
        #250 ck2g_d = 1'b0;
    endtask

    // the load enable must be the inverse of rclk after every full edge
    task automatic check(input string when);
        if ($isunknown(rclk) || $isunknown(dut.pair_load_n) || dut.pair_load_n !== !rclk) out_of_step++;
        $display("%s: rclk %b, pair_load_n %b", when, rclk, dut.pair_load_n);
    endtask

    // A runt edge is modelled by setting one flip-flop as if it alone had
    // toggled, then letting full edges follow.
    task automatic runt(input string which);
        if (which == "rclk") begin
            if (rclk) force dut.rclk = 1'b0;
            else      force dut.rclk = 1'b1;
            #1 release dut.rclk;
        end else begin
            if (dut.pair_load_n) force dut.pair_load_n = 1'b0;
            else                 force dut.pair_load_n = 1'b1;
            #1 release dut.pair_load_n;
        end
        $display("runt edge on %s alone: rclk %b, pair_load_n %b", which, rclk, dut.pair_load_n);
        repeat (3) begin
            ck2g_d_cycle();
            check({"after the runt on ", which});
        end
    endtask

    initial begin
        #10 rst_n = 1'b0;
        #1000 rst_n = 1'b1;
        repeat (4) begin
            ck2g_d_cycle();
            check("running");
        end
        runt("rclk");
        runt("pair_load_n");
        $display("out_of_step = %0d", out_of_step);
        $finish;
    end

endmodule

// Lane demux outputs replayed into the deserialiser

`timescale 1ps / 1fs

module edge_pairing_tb;

    logic        ck2g_d = 1'b0;
    logic        ck2g_e = 1'b0;
    logic        rst_n = 1'b1;
    logic [7:0]  dq = '0;
    logic [7:0]  eq = '0;
    logic        rclk;
    logic [15:0] word_data, word_edge;
    logic        word_next;
    logic        up, down;
    logic [4:0]  edge_errors;

    deser deser_under_test (
        .ck2g_d(ck2g_d), .ck2g_e(ck2g_e), .rst_n(rst_n), .dq(dq), .eq(eq),
        .rclk(rclk), .word_data(word_data), .word_edge(word_edge), .word_next(word_next)
    );

    bang_bang detector (
        .rclk(rclk), .word_data(word_data), .word_edge(word_edge), .word_next(word_next),
        .up(up), .down(down), .edge_errors(edge_errors)
    );

    // Print each word as rclk takes it. edge_errors has just been registered
    // from the word before.
    always @(posedge rclk) begin
        $strobe("word %.3f %b %b %b %b", $realtime, word_data, word_edge, word_next, edge_errors);
    end

    // Apply every event of the stimulus at its own time. A line holds the time
    // in fs, the node (dq0..dq7 as 0..7, eq0..eq7 as 8..15, ck2g_d 16,
    // ck2g_e 17, rst_n 18) and its level.
    initial begin
        string  stimulus;
        integer handle, fields, node, level, events;
        longint at_fs, now_fs;

        if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "no +stimulus=FILE");
        handle = $fopen(stimulus, "r");
        if (handle == 0) $fatal(1, "cannot open %s", stimulus);
        events = 0;
        now_fs = 0;
        while (!$feof(handle)) begin
            fields = $fscanf(handle, "%d %d %d\n", at_fs, node, level);
            if (fields != 3) $fatal(1, "unreadable line after %0d events", events);
            if (at_fs < now_fs) $fatal(1, "event %0d goes back in time", events);
            if (at_fs > now_fs) #(real'(at_fs - now_fs) / 1000.0);
            now_fs = at_fs;
            if (node < 8)        dq[node] = level[0];
            else if (node < 16)  eq[node - 8] = level[0];
            else if (node == 16) ck2g_d = level[0];
            else if (node == 17) ck2g_e = level[0];
            else if (node == 18) rst_n = level[0];
            else $fatal(1, "unknown node %0d", node);
            events++;
        end
        $fclose(handle);
        #1;
        $display("events = %0d", events);
        $finish;
    end

endmodule

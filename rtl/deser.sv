// Deserialiser from the four demuxes to 16-bit words on rclk

module deser (
    input  logic        ck2g_d,
    input  logic        ck2g_e,
    input  logic        rst_n,
    input  logic [7:0]  dq,
    input  logic [7:0]  eq,
    output logic        rclk,
    output logic [15:0] word_data,
    output logic [15:0] word_edge,
    output logic        word_next
);

    logic [7:0] eq_e;
    logic [7:0] dq_cap, dq_old;
    logic       dq7_older;
    logic [7:0] eq_d;
    logic [7:1] eq_old;
    logic [7:0] half_data, half_edge;
    logic [7:0] half_data_old, half_edge_old;
    logic [15:0] pair_data, pair_edge;
    logic        pair_next;
    logic        pair_load_n;

    // Capture the edge word on its own clock. The samples up to the pair register
    // carry no reset. They are stale after every idle anyway, and neither the
    // lock detector nor the held loop uses the first PIPE_DEPTH words after the
    // clocks start.
    always_ff @(posedge ck2g_e) begin
        eq_e <= eq;
    end

    // Move the edge word onto ck2g_d about 94 ps after ck2g_e rises. This path is
    // the fixed offset that the flow constrains. E0's outputs change before
    // ck2g_d rises, so eq_d holds them one capture behind dq_cap. E1's divider
    // runs 187.5 ps behind E0's and its outputs change after ck2g_d rises, so
    // eq_d holds them in step with dq_cap.
    always_ff @(posedge ck2g_d) begin
        dq_cap    <= dq;
        dq_old    <= dq_cap;
        dq7_older <= dq_old[7];
        eq_d      <= eq_e;
        eq_old    <= eq_d[7:1];
    end

    // Assemble the 8-UI half word that dq_old starts. dq7 and eq1..eq3 carry the
    // next word in the bit map, so they come from one capture further back.
    // eq0 is in step with dq_old in eq_d, and eq4..eq7 in eq_old.
    assign half_data = {dq_old[5], dq_old[3], dq_old[6], dq_old[1],
                        dq_old[4], dq_old[2], dq7_older, dq_old[0]};
    assign half_edge = {eq_old[7], eq_d[0], eq_old[5], eq_old[3],
                        eq_old[6], eq_old[1], eq_old[4], eq_old[2]};

    // Load the pair on the ck2g_d edge where rclk falls, so it is steady for half
    // an rclk period either side of the rising edge that takes it. The load
    // enable is the toggle, and rclk takes its next state from it, so a runt
    // edge at a clock restart that reaches only one of the two flip-flops is
    // undone on the next edge. The rclk net drives clock pins alone, because
    // the tree builder fails on a clock net that also feeds logic.
    always_ff @(posedge ck2g_d or negedge rst_n) begin
        if (!rst_n) begin
            rclk        <= 1'b0;
            pair_load_n <= 1'b1;
        end else begin
            rclk        <= pair_load_n;
            pair_load_n <= ~pair_load_n;
        end
    end

    always_ff @(posedge ck2g_d) begin
        half_data_old <= half_data;
        half_edge_old <= half_edge;
        if (!pair_load_n) begin
            pair_data <= {half_data, half_data_old};
            pair_edge <= {half_edge, half_edge_old};
            pair_next <= dq_cap[0];
        end
    end

    // Word register. Only the data word leaves the logic, so only it is reset.
    always_ff @(posedge rclk or negedge rst_n) begin
        if (!rst_n) word_data <= '0;
        else        word_data <= pair_data;
    end

    always_ff @(posedge rclk) begin
        word_edge <= pair_edge;
        word_next <= pair_next;
    end

endmodule

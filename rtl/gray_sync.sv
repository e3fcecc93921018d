// Gray-coded count into another domain

module gray_sync #(
    parameter int WIDTH = 8
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] gray,
    output logic [WIDTH-1:0] count
);

    logic [WIDTH-1:0] gray_sync_q;

    sync2 #(.WIDTH(WIDTH)) sync (
        .clk(clk), .rst_n(rst_n), .d(gray), .q(gray_sync_q)
    );

    // convert back to binary
    always_comb begin
        count = gray_sync_q;
        for (int shift = 1; shift < WIDTH; shift++)
            count = count ^ (gray_sync_q >> shift);
    end

endmodule

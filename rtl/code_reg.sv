// Decode register for the interpolator and delay pins of both phase paths

module code_reg (
    input  logic        rclk,
    input  logic        rst_n,
    input  logic [7:0]  code_next,
    output logic        sgn_i_d,
    output logic        sgn_q_d,
    output logic [15:0] th_d,
    output logic [2:0]  dl_d,
    output logic        sgn_i_e,
    output logic        sgn_q_e,
    output logic [15:0] th_e,
    output logic [2:0]  dl_e
);

    // the edge path runs a quarter period later
    localparam logic [7:0] EdgeOffset = 8'd64;

    // pins of one path: {sgn_i, sgn_q, th[15:0], dl[2:0]}
    function automatic logic [20:0] decode(input logic [7:0] code);
        logic [1:0]  quadrant;
        logic [3:0]  level;
        logic [1:0]  step;
        logic [4:0]  on_q;
        logic [2:0]  legs;
        logic [15:0] th;
        logic [2:0]  dl;
        quadrant = code[7:6];
        level    = code[5:2];
        step     = code[1:0];
        // odd quadrants fill Q from the other end
        on_q = quadrant[0] ? 5'd16 - {1'b0, level} : {1'b0, level};
        // more legs on is faster, so a later step turns legs off
        legs = 3'd3 - {1'b0, step};
        for (int k = 0; k < 16; k++) th[k] = 5'(k) < on_q;
        for (int k = 0; k < 3; k++)  dl[k] = 3'(k) < legs;
        return {quadrant[0] ^ quadrant[1], quadrant[1], th, dl};
    endfunction

    localparam logic [20:0] DataReset = 21'b0_0_0000000000000000_111;
    localparam logic [20:0] EdgeReset = 21'b1_0_1111111111111111_111;

    // Every pin comes straight from this register, outside the idle reset, so it
    // always equals the decoded accumulator.
    always_ff @(posedge rclk or negedge rst_n) begin
        if (!rst_n) begin
            {sgn_i_d, sgn_q_d, th_d, dl_d} <= DataReset;
            {sgn_i_e, sgn_q_e, th_e, dl_e} <= EdgeReset;
        end else begin
            {sgn_i_d, sgn_q_d, th_d, dl_d} <= decode(code_next);
            {sgn_i_e, sgn_q_e, th_e, dl_e} <= decode(code_next + EdgeOffset);
        end
    end

endmodule

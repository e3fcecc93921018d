// PRBS7 generator, x^7 + x^6 + 1, 16 bits a cycle

module prbs7_gen (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic [6:0]  seed,
    output logic [15:0] bits,
    output logic [6:0]  state
);

    logic [6:0] shift;

    // Each new bit is the XOR of the bits 7 and 6 places back. state[0] is the
    // newest bit and bits[0] the oldest of the word.
    function automatic logic [22:0] step16(input logic [6:0] start);
        logic [6:0]  history;
        logic [15:0] stream;
        history = start;
        for (int bit_index = 0; bit_index < 16; bit_index++) begin
            stream[bit_index] = history[6] ^ history[5];
            history = {history[5:0], stream[bit_index]};
        end
        return {stream, history};
    endfunction

    assign {bits, shift} = step16(state);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)    state <= 7'h7F;
        else if (load) state <= seed;
        else           state <= shift;
    end

endmodule

// Proportional-integral loop filter and phase accumulator

module loop_filter (
    input  logic        rclk,
    input  logic        rst_n,
    input  logic        hold,
    input  logic        up,
    input  logic        down,
    input  logic [1:0]  kp_shift,
    input  logic [3:0]  ki_shift,
    output logic [7:0]  code,
    output logic [7:0]  code_next,
    output logic [15:0] frequency
);

    // frequency in 2^-12 codes a cycle, saturating at 1.5 codes a cycle
    localparam logic signed [17:0] FrequencyLimit = 18'sd6144;

    logic [19:0]        phase, phase_next;
    logic signed [17:0] ki_step, frequency_wide, frequency_sum;
    logic [15:0]        frequency_next;
    logic [19:0]        kp_step, phase_step, frequency_phase;

    function automatic logic [15:0] saturate(input logic signed [17:0] value);
        if (value > FrequencyLimit)
            return FrequencyLimit[15:0];
        else if (value < -FrequencyLimit)
            return -FrequencyLimit[15:0];
        else
            return value[15:0];
    endfunction

    assign ki_step         = 18'sd1 <<< ki_shift;
    assign kp_step         = 20'd1 << ({3'd0, kp_shift} + 5'd12);
    assign frequency_wide  = {{2{frequency[15]}}, frequency};
    assign frequency_phase = {{4{frequency[15]}}, frequency};

    // integral path
    always_comb begin
        if (up)
            frequency_sum = frequency_wide + ki_step;
        else if (down)
            frequency_sum = frequency_wide - ki_step;
        else
            frequency_sum = frequency_wide;
    end

    assign frequency_next = saturate(frequency_sum);

    // proportional path and accumulator, modulo 256 codes
    always_comb begin
        if (up)
            phase_step = kp_step;
        else if (down)
            phase_step = -kp_step;
        else
            phase_step = '0;
        phase_next = hold ? phase : phase + phase_step + frequency_phase;
    end

    always_ff @(posedge rclk or negedge rst_n) begin
        if (!rst_n) begin
            frequency <= '0;
            phase     <= '0;
        end else begin
            if (!hold) frequency <= frequency_next;
            phase <= phase_next;
        end
    end

    assign code      = phase[19:12];
    assign code_next = phase_next[19:12];

endmodule

// ------------------------------------------------------------------------------
// sinc3_decimator.sv    Sinc3 filter decimating the bitstream by 128
// ------------------------------------------------------------------------------

module sinc3_decimator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bitstream,
    output logic [15:0] code,
    output logic        code_valid
);

    localparam int               WIDTH      = 22;
    localparam int               RATIO_BITS = 7;
    localparam int               SHIFT      = WIDTH - 1 - 16;
    localparam logic [WIDTH-1:0] FULL_SCALE = 1 << (WIDTH - 1);

    // ------------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------------

    logic [1:0] reset_stages;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_stages <= 2'b00;
        else        reset_stages <= {reset_stages[0], 1'b1};

    assign reset_n = reset_stages[1];

    // ------------------------------------------------------------------------------
    // Integrators at the bit rate
    // ------------------------------------------------------------------------------

    logic [WIDTH-1:0] integrator1, integrator2, integrator3;
    logic [WIDTH-1:0] sum1, sum2, sum3;

    // Each integrator adds the new value of the one before it, so the newest bit
    // reaches the comb input after one cycle and the third word is already full.
    // The sums wrap modulo 2^22, and the combs of the same width undo the wrap.
    assign sum1 = integrator1 + WIDTH'(bitstream);
    assign sum2 = integrator2 + sum1;
    assign sum3 = integrator3 + sum2;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
        end else begin
            integrator1 <= sum1;
            integrator2 <= sum2;
            integrator3 <= sum3;
        end

    // ------------------------------------------------------------------------------
    // Decimation phase and fill count
    // ------------------------------------------------------------------------------

    logic [RATIO_BITS-1:0] phase;
    logic [1:0]            words;
    logic                  tick, full;

    assign tick = &phase;
    assign full = tick && words == 2'd2;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            phase <= '0;
            words <= '0;
        end else begin
            phase <= phase + 1'b1;
            if (tick && words != 2'd2) words <= words + 1'b1;
        end

    // ------------------------------------------------------------------------------
    // Combs at the word rate
    // ------------------------------------------------------------------------------

    logic [WIDTH-1:0] delay1, delay2, delay3;
    logic [WIDTH-1:0] difference1, difference2, difference3;

    assign difference1 = integrator3 - delay1;
    assign difference2 = difference1 - delay2;
    assign difference3 = difference2 - delay3;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
        end else if (tick) begin
            delay1 <= integrator3;
            delay2 <= difference1;
            delay3 <= difference2;
        end

    // ------------------------------------------------------------------------------
    // Scaling, saturation and output
    // ------------------------------------------------------------------------------

    // An all-ones window sums to 2^21, one count above the 16-bit range, and is
    // held at full scale instead of wrapping to zero.
    logic [15:0] scaled;

    assign scaled = difference3 >= FULL_SCALE ? 16'hffff : difference3[WIDTH-2:SHIFT];

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            code       <= '0;
            code_valid <= 1'b0;
        end else begin
            code_valid <= full;
            if (full) code <= scaled;
        end

endmodule

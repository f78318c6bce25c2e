// ------------------------------------------------------------------------------
// decimator_reset.sv    Unknown outputs of the decimator after reset
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module decimator_reset;

    localparam real PERIOD = 125.0;
    localparam int  RATIO  = 128;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        bitstream = 1'bx;
    logic [15:0] code;
    logic        code_valid;
    logic [6:0]  pattern = 7'b1010011;

    int          unknown_outputs = 0;
    int          valid_words = 0;
    bit          released = 1'b0;

    always #(PERIOD / 2) clk = ~clk;

    sinc3_decimator dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .bitstream  (bitstream),
        .code       (code),
        .code_valid (code_valid)
    );

    // ------------------------------------------------------------------------------
    // Bit pattern
    // ------------------------------------------------------------------------------

    // A 7-bit LFSR, changing on the falling edge. The bit is unknown until the
    // first release, as a modulator's output may be at power-up.
    always @(negedge clk)
        if (released) begin
            pattern   <= {pattern[5:0], pattern[6] ^ pattern[5]};
            bitstream <= pattern[6];
        end

    // ------------------------------------------------------------------------------
    // Unknown bits on every rising edge after a release
    // ------------------------------------------------------------------------------

    always @(posedge clk)
        if (released && rst_n) begin
            for (int i = 0; i < 16; i++)
                if ($isunknown(code[i])) unknown_outputs++;
            if ($isunknown(code_valid)) unknown_outputs++;
            if (code_valid === 1'b1) valid_words++;
        end

    // ------------------------------------------------------------------------------
    // Resets off the clock edge, at the start and mid-run
    // ------------------------------------------------------------------------------

    initial begin
        #(2.3 * PERIOD);
        rst_n = 1'b0;
        #(3.1 * PERIOD);
        rst_n    = 1'b1;
        released = 1'b1;

        #(9.4 * RATIO * PERIOD);
        rst_n = 1'b0;
        #(4.7 * PERIOD);
        rst_n = 1'b1;

        #(6.6 * RATIO * PERIOD);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("valid_words = %0d", valid_words);
        $finish;
    end

endmodule

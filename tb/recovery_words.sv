// ------------------------------------------------------------------------------
// recovery_words.sv    Decimated words of a recorded bitstream
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module recovery_words;

    localparam real PERIOD = 125.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        bitstream = 1'b0;
    logic [15:0] code;
    logic        code_valid;

    string       path;
    int          file, status, value;
    int          cycle = 0;

    always #(PERIOD / 2) clk = ~clk;

    sinc3_decimator dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .bitstream  (bitstream),
        .code       (code),
        .code_valid (code_valid)
    );

    // ------------------------------------------------------------------------------
    // Bits from the file
    // ------------------------------------------------------------------------------

    // One bit a line, as the modulator decided it at each rising edge. The bit
    // changes on the falling edge, as the bitstream pin does.
    initial begin
        if (!$value$plusargs("bits=%s", path)) $fatal(1, "no +bits file");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        // The decimator resets on the falling edge of rst_n, so the run starts with a pulse.
        #(PERIOD / 8) rst_n = 1'b0;
        #(PERIOD / 8) rst_n = 1'b1;
        forever begin
            @(negedge clk);
            status = $fscanf(file, "%d\n", value);
            if (status != 1) begin
                $display("bits = %0d", cycle);
                $finish;
            end
            if (value != 0 && value != 1) $fatal(1, "line %0d holds %0d, not a bit", cycle + 1, value);
            bitstream = value[0];
            cycle++;
        end
    end

    // ------------------------------------------------------------------------------
    // Words
    // ------------------------------------------------------------------------------

    always @(posedge clk)
        if (code_valid) $display("word %0d %0d", cycle, code);

endmodule

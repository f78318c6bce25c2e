// ------------------------------------------------------------------------------
// model_balance.sv    Long count of the model at one DC rail
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

module model_balance;

    localparam real PERIOD = 125.0;     // ns
    localparam real STEP   = PERIOD / 64;

    logic       clk = 0;
    real        rail;
    logic [5:0] trim_gain, trim_offset;
    logic       bitstream;
    real        out1, out2;

    railmeter_model #(.BITS(6)) model (
        .clk         (clk),
        .rail        (rail),
        .trim_gain   (trim_gain),
        .trim_offset (trim_offset),
        .bitstream   (bitstream),
        .out1        (out1),
        .out2        (out2)
    );

    string parameters;
    int    gain_code, offset_code, settle, count, ones;
    real   first_out1;

    initial begin
        #(STEP / 2);
        forever begin
            clk = 1;
            #(PERIOD / 2);
            clk = 0;
            #(PERIOD / 2);
        end
    end

    // out1 is read at falling clock edges, before the DAC pulse that starts
    // there, and each pulse's bit at the rising edge inside it
    initial begin
        if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "no +parameters=FILE");
        if (!$value$plusargs("rail=%f", rail)) $fatal(1, "no +rail=V");
        if (!$value$plusargs("gain_code=%d", gain_code)) gain_code = 32;
        if (!$value$plusargs("offset_code=%d", offset_code)) offset_code = 32;
        if (!$value$plusargs("settle=%d", settle)) settle = 256;
        if (!$value$plusargs("count=%d", count)) $fatal(1, "no +count=N");
        trim_gain   = 6'(gain_code);
        trim_offset = 6'(offset_code);
        #(STEP / 4);
        model.load_parameters(parameters);

        repeat (settle) @(negedge clk);
        first_out1 = out1;
        ones = 0;
        repeat (count) begin
            @(posedge clk);
            ones += bitstream;
            @(negedge clk);
        end
        $display("ones = %0d", ones);
        $display("count = %0d", count);
        $display("out1_start = %.9f", first_out1);
        $display("out1_end = %.9f", out1);
        $finish;
    end

endmodule

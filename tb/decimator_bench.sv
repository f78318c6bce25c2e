// ------------------------------------------------------------------------------
// decimator_bench.sv    Self-checking testbench of the sinc3 decimator
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module decimator_bench;

    // ------------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------------

    localparam real PERIOD        = 125.0;
    localparam int  RATIO         = 128;
    localparam int  TAPS          = 3 * (RATIO - 1) + 1;
    localparam int  FULL_SCALE    = 1 << 21;
    localparam int  HISTORY       = 1 << 12;

    // Rising edges are counted from the release of rst_n. The synchroniser holds
    // the filter for two edges, the first word is due after 3 x 128 bits, and a
    // word seen at edge n weighs the bits of edges n - 383 to n - 2.
    localparam int  FIRST_VALID   = 387;
    localparam int  NEWEST_BIT    = 2;

    localparam int  SETTLE_WORDS  = 4;
    localparam int  AVERAGE_WORDS = 8;
    localparam real OFFSET        = 0.45;

    // The untrimmed modulator at mid code may be off by about 3.2 mV at the
    // nominal point (switches, finite gain, DAC edges and the vref drop), and
    // eight averaged words add about 0.1 mV of quantization noise. 4 mV still
    // catches a wrong scale or a lost bit by far.
    localparam real TOLERANCE     = 0.004;

    real rail_levels [5] = '{0.6, 0.7, 0.95, 1.25, 1.3};

    // ------------------------------------------------------------------------------
    // Clock, sources and the device
    // ------------------------------------------------------------------------------

    typedef enum {MODEL, ONES, ZEROS, ALTERNATING} source_t;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        model_bit, pattern_bit = 1'b0, bitstream;
    logic [15:0] code;
    logic        code_valid;
    real         rail = 0.95;
    real         out1, out2;
    source_t     source = ONES;

    always #(PERIOD / 2) clk = ~clk;

    railmeter_model model (
        .clk         (clk),
        .rail        (rail),
        .trim_gain   (7'b1000000),
        .trim_offset (7'b1000000),
        .bitstream   (model_bit),
        .out1        (out1),
        .out2        (out2)
    );

    sinc3_decimator dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .bitstream  (bitstream),
        .code       (code),
        .code_valid (code_valid)
    );

    // Patterns change on the falling edge, as the modulator's bit does
    always @(negedge clk)
        case (source)
            ONES:        pattern_bit <= 1'b1;
            ZEROS:       pattern_bit <= 1'b0;
            ALTERNATING: pattern_bit <= ~pattern_bit;
            default:     pattern_bit <= 1'b0;
        endcase

    assign bitstream = source == MODEL ? model_bit : pattern_bit;

    // ------------------------------------------------------------------------------
    // Reference kernel
    // ------------------------------------------------------------------------------

    // The sinc3 impulse response as three boxes of 128 convolved directly
    longint kernel [TAPS];

    initial begin
        longint square [2 * RATIO - 1];
        for (int i = 0; i < 2 * RATIO - 1; i++) square[i] = 0;
        for (int i = 0; i < RATIO; i++)
            for (int j = 0; j < RATIO; j++) square[i + j] += 1;
        for (int i = 0; i < TAPS; i++) kernel[i] = 0;
        for (int i = 0; i < 2 * RATIO - 1; i++)
            for (int j = 0; j < RATIO; j++) kernel[i + j] += square[i];
    end

    // ------------------------------------------------------------------------------
    // Checker on every rising edge
    // ------------------------------------------------------------------------------

    int          failures = 0;
    int          checks   = 0;
    int          edge_count;
    bit          sampled [HISTORY];
    int          segment_start;
    source_t     segment_source;
    logic [15:0] held;
    int          next_valid;
    int          newest;
    int          expected;

    function automatic logic [15:0] reference_code(input int newest);
        longint total = 0;
        for (int j = 0; j < TAPS; j++)
            if (sampled[(newest - j) % HISTORY]) total += kernel[j];
        return total >= FULL_SCALE ? 16'hffff : 16'(total >> 5);
    endfunction

    function automatic int known_code(input source_t kind);
        case (kind)
            ONES:        return 65535;
            ZEROS:       return 0;
            ALTERNATING: return 32768;
            default:     return -1;
        endcase
    endfunction

    task automatic check(input bit good, input string message);
        checks++;
        if (!good) begin
            failures++;
            if (failures <= 20) $display("FAIL at %.1f ns, edge %0d: %s", $realtime, edge_count, message);
        end
    endtask

    always @(posedge clk)
        if (!rst_n) begin
            edge_count = 0;
            next_valid = FIRST_VALID;
            held       = 16'h0000;
        end else begin
            edge_count++;
            sampled[edge_count % HISTORY] = bitstream;

            // Icarus 13 misreads $isunknown of a concatenation, so each output is tested alone
            check(!$isunknown(code) && !$isunknown(code_valid), $sformatf("unknown output, code %b valid %b", code, code_valid));

            if (edge_count == next_valid) begin
                check(code_valid === 1'b1, "no code_valid where a word is due");
                next_valid += RATIO;
            end else begin
                check(code_valid === 1'b0, "code_valid between words");
            end

            if (code_valid === 1'b1) begin
                newest   = edge_count - NEWEST_BIT;
                expected = reference_code(newest);
                check(code === 16'(expected), $sformatf("code %0d, reference %0d", code, expected));
                if (known_code(segment_source) >= 0 && newest - TAPS + 1 >= segment_start)
                    check(code === 16'(known_code(segment_source)),
                          $sformatf("code %0d, %s gives %0d", code, segment_source.name(), known_code(segment_source)));
                held = code;
            end else if (edge_count > FIRST_VALID) begin
                check(code === held, $sformatf("code moved to %0d between words", code));
            end
        end

    // ------------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------------

    // The new source's first bit is the one sampled at the next rising edge
    task automatic switch_to(input source_t kind);
        @(posedge clk);
        #1;
        source         = kind;
        segment_source = kind;
        segment_start  = edge_count + 1;
    endtask

    task automatic wait_words(input int count, output real average);
        real total = 0;
        for (int word = 0; word < count; word++) begin
            int waited = 0;
            do begin
                @(posedge clk);
                waited++;
            end while (code_valid !== 1'b1 && waited <= FIRST_VALID);
            check(code_valid === 1'b1, "no code in three words");
            total += code;
        end
        average = total / count / 65536.0;
    endtask

    task automatic check_rail(input real level);
        real density;
        rail = level;
        switch_to(MODEL);
        wait_words(SETTLE_WORDS, density);
        wait_words(AVERAGE_WORDS, density);
        $display("rail %.3f V  density %.5f  error %+.5f", level, density, density - (level - OFFSET));
        check(density - (level - OFFSET) <= TOLERANCE && (level - OFFSET) - density <= TOLERANCE,
              $sformatf("density %.5f at %.3f V", density, level));
    endtask

    task automatic check_pattern(input source_t kind, input int words);
        real density;
        switch_to(kind);
        wait_words(words, density);
    endtask

    initial begin
        string path;
        real   density;

        if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=FILE given");
        model.load_parameters(path);

        // Release off the clock edge, with all ones, so that the first word is full scale
        segment_source = ONES;
        segment_start  = 1;
        #(5.3 * PERIOD);
        rst_n = 1'b1;
        wait_words(3, density);

        // Rail levels through the model
        foreach (rail_levels[i]) check_rail(rail_levels[i]);

        // Patterns with known codes
        check_pattern(ZEROS, 5);
        check_pattern(ALTERNATING, 5);
        check_pattern(ONES, 5);

        // Overload, then release to the model
        rail = 1.6;
        switch_to(MODEL);
        wait_words(6, density);
        check_pattern(ONES, 6);
        check_rail(0.95);

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule

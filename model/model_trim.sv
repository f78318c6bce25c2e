// ------------------------------------------------------------------------------
// model_trim.sv    Two-point trim and the error over the rail range
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

module model_trim;

    // ------------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------------

    localparam real PERIOD         = 125.0;         // ns
    localparam real STEP           = PERIOD / 64;
    localparam real DENSITY_OFFSET = 0.45;
    localparam real LOW_RAIL       = 0.7;
    localparam real HIGH_RAIL      = 1.25;
    localparam real PIVOT          = 0.3;
    localparam int  MID_CODE       = 32;
    localparam int  LEVELS         = 15;
    localparam real FIRST_LEVEL    = 0.6;
    localparam real LEVEL_STEP     = 0.05;

    // A word covers the last 382 bits, so three words after a rail step are
    // dropped. The first word kept then starts 130 cycles after the step, which
    // leaves the loop time to settle. Sweep words differ by about 0.01 mV, so
    // one word a level is enough there.
    localparam int  FLUSH_WORDS    = 3;
    localparam int  TRIM_WORDS     = 8;
    localparam int  SWEEP_WORDS    = 1;

    // nominal chain sizes
    localparam real RIN_MID        = 121e3;
    localparam real GAIN_LSB       = 192.0;
    localparam real RDAC1          = 72.6e3;
    localparam real ROFF_MID       = 55.8e3;
    localparam real OFFSET_LSB     = 123.0;
    localparam real GAIN_STEP      = GAIN_LSB / RIN_MID;
    localparam real OFFSET_STEP    = RDAC1 * OFFSET_LSB / (2 * ROFF_MID * ROFF_MID);

    // ------------------------------------------------------------------------------
    // Model and decimator
    // ------------------------------------------------------------------------------

    logic        clk         = 0;
    logic        rst_n       = 0;
    real         rail        = 0.95;
    logic [5:0]  trim_gain   = 6'(MID_CODE);
    logic [5:0]  trim_offset = 6'(MID_CODE);
    logic        bitstream;
    real         out1, out2;
    logic [15:0] code;
    logic        code_valid;

    railmeter_model model (
        .clk         (clk),
        .rail        (rail),
        .trim_gain   (trim_gain),
        .trim_offset (trim_offset),
        .bitstream   (bitstream),
        .out1        (out1),
        .out2        (out2)
    );

    sinc3_decimator decimator (
        .clk        (clk),
        .rst_n      (rst_n),
        .bitstream  (bitstream),
        .code       (code),
        .code_valid (code_valid)
    );

    // Edges sit half a step off the model's grid, so that no edge shares a time
    // slot with a model step.
    initial begin
        #(STEP / 2);
        forever begin
            clk = 1;
            #(PERIOD / 2);
            clk = 0;
            #(PERIOD / 2);
        end
    end

    // ------------------------------------------------------------------------------
    // Density as production test reads it
    // ------------------------------------------------------------------------------

    task automatic next_word(output int value);
        do @(posedge clk); while (code_valid !== 1'b1);
        value = code;
    endtask

    task automatic read_density(input real level, input int words, output real density);
        int  value;
        real sum;

        rail = level;
        repeat (FLUSH_WORDS) next_word(value);
        sum = 0;
        repeat (words) begin
            next_word(value);
            sum += value;
        end
        density = sum / words / 65536.0;
    endtask

    // ------------------------------------------------------------------------------
    // Trim codes from nominal LSB sizes
    // ------------------------------------------------------------------------------

    // Python's round(), which takes halves to the even neighbour
    function automatic int round_even(input real x);
        real nearest;
        nearest = $floor(x + 0.5);
        if (nearest - x == 0.5 && $rtoi(nearest) % 2 != 0) nearest -= 1;
        return $rtoi(nearest);
    endfunction

    function automatic int clip_code(input int value);
        return value < 0 ? 0 : value > 63 ? 63 : value;
    endfunction

    task automatic trim_codes(input real low_density, input real high_density, output int gain_code, output int offset_code);
        real slope, middle, density, error;

        slope = (high_density - low_density) / (HIGH_RAIL - LOW_RAIL);
        if (!(slope > 0)) $fatal(1, "the density falls with the rail (%g per volt)", slope);
        gain_code = clip_code(MID_CODE + round_even((slope - 1) / GAIN_STEP));

        middle  = (LOW_RAIL + HIGH_RAIL) / 2;
        density = low_density + slope * (middle - LOW_RAIL);
        density += slope * (middle - PIVOT) * (1 / (1 + (gain_code - MID_CODE) * GAIN_STEP) - 1);
        error   = density - (middle - DENSITY_OFFSET);
        offset_code = clip_code(MID_CODE - round_even(error / OFFSET_STEP));
    endtask

    // ------------------------------------------------------------------------------
    // Phases
    // ------------------------------------------------------------------------------

    string phase, parameters, points;
    int    gain_code, offset_code;
    real   low_density, high_density, slope;

    task automatic start(input string path);
        model.load_parameters(path);
        #(20 * PERIOD);
        rst_n = 1;
    endtask

    task automatic sweep(input string path);
        int    file, fields, point_count;
        string line, label, point_path;
        real   level, density;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "%s: cannot open the list of points", path);
        point_count = 0;
        while ($fgets(line, file)) begin
            label  = "";
            fields = $sscanf(line, "%s %s", label, point_path);
            if (fields <= 0 || label == "") continue;
            if (fields != 2) $fatal(1, "%s: cannot read '%s'", path, line);
            if (point_count == 0) start(point_path);
            else                  model.load_parameters(point_path);
            point_count++;
            for (int i = 0; i < LEVELS; i++) begin
                level = FIRST_LEVEL + i * LEVEL_STEP;
                read_density(level, SWEEP_WORDS, density);
                $display("reading %s %.4f %.7f", label, level, density);
            end
        end
        $fclose(file);
        if (point_count == 0) $fatal(1, "%s: no points", path);
    endtask

    initial begin
        if (!$value$plusargs("phase=%s", phase)) $fatal(1, "no +phase=trim|sweep|codes");
        #1;

        if (phase == "trim") begin
            if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "no +parameters=FILE");
            start(parameters);
            read_density(LOW_RAIL, TRIM_WORDS, low_density);
            read_density(HIGH_RAIL, TRIM_WORDS, high_density);
            trim_codes(low_density, high_density, gain_code, offset_code);
            slope = (high_density - low_density) / (HIGH_RAIL - LOW_RAIL);
            $display("low_density = %.7f", low_density);
            $display("high_density = %.7f", high_density);
            $display("untrimmed_gain_error_pct = %.4f", 100 * (slope - 1));
            $display("untrimmed_offset_error_mv = %.4f", 1000 * (low_density + slope * 0.275 - 0.525));
            $display("gain_code = %0d", gain_code);
            $display("offset_code = %0d", offset_code);
        end
        else if (phase == "sweep") begin
            if (!$value$plusargs("points=%s", points)) $fatal(1, "no +points=FILE");
            if (!$value$plusargs("gain_code=%d", gain_code) || !$value$plusargs("offset_code=%d", offset_code))
                $fatal(1, "no +gain_code=N +offset_code=N");
            if (gain_code != clip_code(gain_code) || offset_code != clip_code(offset_code))
                $fatal(1, "codes %0d and %0d lie outside 0 to 63", gain_code, offset_code);
            trim_gain   = 6'(gain_code);
            trim_offset = 6'(offset_code);
            #1;
            sweep(points);
        end

        // the arithmetic alone, for its tests
        else if (phase == "codes") begin
            if (!$value$plusargs("low=%f", low_density) || !$value$plusargs("high=%f", high_density))
                $fatal(1, "no +low=D +high=D");
            trim_codes(low_density, high_density, gain_code, offset_code);
            $display("gain_code = %0d", gain_code);
            $display("offset_code = %0d", offset_code);
        end
        else $fatal(1, "unknown phase %s", phase);
        $finish;
    end

endmodule

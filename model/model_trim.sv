// ------------------------------------------------------------------------------
// model_trim.sv    Two-point trim and the error over the rail range
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

module model_trim #(
    parameter int BITS = 7
);

    // ------------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------------

    localparam real PERIOD         = 125.0;         // ns
    localparam real STEP           = PERIOD / 64;
    localparam int  CODES          = 1 << BITS;
    localparam int  MID_CODE       = 1 << (BITS - 1);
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


    // ------------------------------------------------------------------------------
    // Model and decimator
    // ------------------------------------------------------------------------------

    logic        clk         = 0;
    logic        rst_n       = 0;
    real         rail        = 0.95;
    logic [BITS-1:0] trim_gain   = BITS'(MID_CODE);
    logic [BITS-1:0] trim_offset = BITS'(MID_CODE);
    logic        bitstream;
    real         out1, out2;
    logic [15:0] code;
    logic        code_valid;

    railmeter_model #(.BITS(BITS)) model (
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
    // Trim codes by the charge-balance law
    // ------------------------------------------------------------------------------

    // designed chains, from the design file
    real rin_zero, roff_zero, rdac1, vcm, density_offset, low_rail, high_rail, centre_rail;
    real gain_bit [0:BITS-1], offset_bit [0:BITS-1];

    task automatic load_design(input string path);
        int    file, fields, count, index;
        string line, name, rest;
        real   value;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "%s: cannot open the design file", path);
        count = 0;
        while ($fgets(line, file)) begin
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    line = line.substr(0, i - 1);
                    break;
                end
            name   = "";
            rest   = "";
            fields = $sscanf(line, "%s %f %s", name, value, rest);
            if (fields <= 0 || name == "") continue;
            if (fields != 2 || value != value) $fatal(1, "%s: cannot read '%s'", path, line);
            count++;
            if      (name == "bits" && value != BITS) $fatal(1, "%s: %0d bits for a model of %0d", path, $rtoi(value), BITS);
            else if (name == "bits")                  ;
            else if (name == "rin_zero")       rin_zero       = value;
            else if (name == "roff_zero")      roff_zero      = value;
            else if (name == "rdac1")          rdac1          = value;
            else if (name == "vcm")            vcm            = value;
            else if (name == "density_offset") density_offset = value;
            else if (name == "low_rail")       low_rail       = value;
            else if (name == "high_rail")      high_rail      = value;
            else if (name == "centre_rail")    centre_rail    = value;
            else if ($sscanf(name, "gain_bit%d", index) == 1 && index >= 0 && index < BITS) gain_bit[index] = value;
            else if ($sscanf(name, "offset_bit%d", index) == 1 && index >= 0 && index < BITS) offset_bit[index] = value;
            else $fatal(1, "%s: unknown design value %s", path, name);
        end
        $fclose(file);
        if (count != 9 + 2 * BITS) $fatal(1, "%s: %0d design values, expected %0d", path, count, 9 + 2 * BITS);
    endtask

    // Each sum is taken in the order of the Python law, so that both give the
    // same codes to the last bit.
    function automatic real chain(input real zero, input int code, input bit gain);
        real sum;
        sum = 0;
        for (int i = 0; i < BITS; i++)
            if (code >> i & 1) sum += gain ? gain_bit[i] : offset_bit[i];
        return zero + sum;
    endfunction

    function automatic real magnitude(input real x);
        return x < 0 ? -x : x;
    endfunction

    task automatic trim_codes(input real low_density, input real high_density, output int gain_code, output int offset_code);
        real slope, at_pivot, wanted, chosen, best, trial;

        slope = (high_density - low_density) / (high_rail - low_rail);
        if (!(slope > 0)) $fatal(1, "the density falls with the rail (%g per volt)", slope);

        gain_code = 0;
        for (int code = 0; code < CODES; code++) begin
            trial = slope * chain(rin_zero, MID_CODE, 1) / chain(rin_zero, code, 1);
            if (code == 0 || magnitude(trial - 1) < best) begin
                best      = magnitude(trial - 1);
                chosen    = trial;
                gain_code = code;
            end
        end

        at_pivot = low_density - slope * (low_rail - vcm);
        wanted   = (centre_rail - density_offset) - at_pivot - (centre_rail - vcm) * chosen;
        offset_code = 0;
        for (int code = 0; code < CODES; code++) begin
            trial = rdac1 / 2 * (1 / chain(roff_zero, MID_CODE, 0) - 1 / chain(roff_zero, code, 0));
            if (code == 0 || magnitude(trial - wanted) < best) begin
                best        = magnitude(trial - wanted);
                offset_code = code;
            end
        end
    endtask

    // ------------------------------------------------------------------------------
    // Phases
    // ------------------------------------------------------------------------------

    string phase, parameters, points, design_path;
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

    // one reading at one level for each parameter file of a list
    task automatic budget(input string path, input real level);
        int    file, fields, count;
        string line, term, term_path;
        real   density;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "%s: cannot open the list of budget sets", path);
        count = 0;
        while ($fgets(line, file)) begin
            term   = "";
            fields = $sscanf(line, "%s %s", term, term_path);
            if (fields <= 0 || term == "") continue;
            if (fields != 2) $fatal(1, "%s: cannot read '%s'", path, line);
            if (count == 0) start(term_path);
            else            model.load_parameters(term_path);
            count++;
            read_density(level, SWEEP_WORDS, density);
            $display("budget %s %.4f %.7f", term, level, density);
        end
        $fclose(file);
        if (count == 0) $fatal(1, "%s: no budget sets", path);
    endtask

    real level;

    initial begin
        if (!$value$plusargs("phase=%s", phase)) $fatal(1, "no +phase=trim|sweep|budget|codes");
        #1;

        if (phase == "trim" || phase == "codes") begin
            if (!$value$plusargs("design=%s", design_path)) $fatal(1, "no +design=FILE");
            load_design(design_path);
        end

        if (phase == "trim") begin
            if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "no +parameters=FILE");
            start(parameters);
            read_density(low_rail, TRIM_WORDS, low_density);
            read_density(high_rail, TRIM_WORDS, high_density);
            trim_codes(low_density, high_density, gain_code, offset_code);
            slope = (high_density - low_density) / (high_rail - low_rail);
            $display("low_density = %.7f", low_density);
            $display("high_density = %.7f", high_density);
            $display("untrimmed_gain_error_pct = %.4f", 100 * (slope - 1));
            $display("untrimmed_offset_error_mv = %.4f", 1000 * (low_density + slope * (centre_rail - low_rail) - (centre_rail - density_offset)));
            $display("gain_code = %0d", gain_code);
            $display("offset_code = %0d", offset_code);
        end
        else if (phase == "sweep" || phase == "budget") begin
            if (!$value$plusargs("points=%s", points)) $fatal(1, "no +points=FILE");
            if (!$value$plusargs("gain_code=%d", gain_code) || !$value$plusargs("offset_code=%d", offset_code))
                $fatal(1, "no +gain_code=N +offset_code=N");
            if (gain_code < 0 || gain_code >= CODES || offset_code < 0 || offset_code >= CODES)
                $fatal(1, "codes %0d and %0d lie outside 0 to %0d", gain_code, offset_code, CODES - 1);
            trim_gain   = BITS'(gain_code);
            trim_offset = BITS'(offset_code);
            #1;
            if (phase == "sweep") sweep(points);
            else begin
                if (!$value$plusargs("level=%f", level)) $fatal(1, "no +level=V");
                budget(points, level);
            end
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

// ------------------------------------------------------------------------------
// model_agreement.sv    Model run on the transistor bench's timing
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

module model_agreement #(
    parameter int BITS = 7
);

    // ------------------------------------------------------------------------------
    // Timing of the whole-modulator bench
    // ------------------------------------------------------------------------------

    localparam real PERIOD         = 125.0;     // ns
    localparam real STEP           = PERIOD / 64;
    localparam real CLOCK_START    = 500.0;
    localparam real STARTUP_RAIL   = 0.95;
    localparam int  STARTUP_CYCLES = 32;
    localparam int  SETTLE_CYCLES  = 32;
    localparam real RAIL_RAMP      = 10.0;

    // The clock is moved half a step off the model's grid, so that its edges
    // fall midway between written points and read back at their own instants.
    localparam real CLOCK_FIRST    = CLOCK_START + STEP / 2;
    localparam real STEP_TIME      = CLOCK_FIRST + (STARTUP_CYCLES - 0.5) * PERIOD;
    localparam real SETTLE_END     = CLOCK_FIRST + (STARTUP_CYCLES + SETTLE_CYCLES) * PERIOD;

    // ------------------------------------------------------------------------------
    // Model
    // ------------------------------------------------------------------------------

    logic clk = 0;
    real  rail = STARTUP_RAIL;
    logic bitstream;
    real  out1, out2;

    localparam logic [BITS-1:0] MID_CODE = 1 << (BITS - 1);

    railmeter_model #(.BITS(BITS)) model (
        .clk         (clk),
        .rail        (rail),
        .trim_gain   (MID_CODE),
        .trim_offset (MID_CODE),
        .bitstream   (bitstream),
        .out1        (out1),
        .out2        (out2)
    );

    string parameters, trace_path;
    real   vrail, vdd, count_end, stop_time;
    int    count_cycles;

    initial begin
        if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "no +parameters=FILE");
        if (!$value$plusargs("trace=%s", trace_path))      $fatal(1, "no +trace=FILE");
        if (!$value$plusargs("vrail=%f", vrail))           $fatal(1, "no +vrail=V");
        if (!$value$plusargs("vdd=%f", vdd))               $fatal(1, "no +vdd=V");
        if (!$value$plusargs("count_cycles=%d", count_cycles)) $fatal(1, "no +count_cycles=N");
        count_end = SETTLE_END + count_cycles * PERIOD;
        stop_time = count_end + 0.6 * PERIOD;
    end

    // ------------------------------------------------------------------------------
    // Sources
    // ------------------------------------------------------------------------------

    initial begin
        #(CLOCK_FIRST);
        forever begin
            clk = 1;
            #(PERIOD / 2);
            clk = 0;
            #(PERIOD / 2);
        end
    end

    // rail held at 0.95 V for start-up, then a 10 ns ramp to its level
    initial begin
        #(STEP / 2);
        forever begin
            if ($realtime >= STEP_TIME + RAIL_RAMP) rail = vrail;
            else if ($realtime > STEP_TIME) rail = STARTUP_RAIL + (vrail - STARTUP_RAIL) * ($realtime - STEP_TIME) / RAIL_RAMP;
            #(STEP);
        end
    end

    // ------------------------------------------------------------------------------
    // Trace in ngspice's wrdata layout
    // ------------------------------------------------------------------------------

    int  trace;
    real point;
    real out1_min = 1e9, out1_max = -1e9, out2_min = 1e9, out2_max = -1e9;

    initial begin
        #(STEP / 4);
        model.load_parameters(parameters);
        trace = $fopen(trace_path, "w");
        if (trace == 0) $fatal(1, "%s: cannot write", trace_path);
        #(STEP);

        // Each point is read a quarter step after the model's update and written
        // at the update's instant, which holds because the model's outputs and
        // the clock stand still between the two.
        for (int index = 1; index * STEP <= stop_time; index++) begin
            point = index * STEP * 1e-9;
            $fwrite(trace, "%.9e %.6e %.9e %.6e %.9e %.9e\n", point, clk * vdd, point, bitstream * vdd, point, out1);
            #(STEP);
        end
        $fclose(trace);
        $display("swing %.4f out1 %.5f %.5f out2 %.5f %.5f", vrail, out1_min, out1_max, out2_min, out2_max);
        $finish;
    end

    // extremes over the counted cycles, as the transistor bench measures them
    always @(out1, out2)
        if ($realtime >= SETTLE_END && $realtime <= count_end) begin
            if (out1 < out1_min) out1_min = out1;
            if (out1 > out1_max) out1_max = out1;
            if (out2 < out2_min) out2_min = out2;
            if (out2 > out2_max) out2_max = out2;
        end

endmodule

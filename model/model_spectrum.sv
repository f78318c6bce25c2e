// ------------------------------------------------------------------------------
// model_spectrum.sv    Bitstream record of the model under one or two tones
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

module model_spectrum #(
    parameter int BITS = 7
);

    localparam real PERIOD = 125.0;         // ns
    localparam real STEP   = PERIOD / 64;
    localparam real MIDDLE = 0.95;
    localparam real PI     = 3.141592653589793;

    // ------------------------------------------------------------------------------
    // Model
    // ------------------------------------------------------------------------------

    logic clk = 0;
    real  rail = MIDDLE;
    logic bitstream;

    localparam logic [BITS-1:0] MID_CODE = 1 << (BITS - 1);

    railmeter_model #(.BITS(BITS)) model (
        .clk         (clk),
        .rail        (rail),
        .trim_gain   (MID_CODE),
        .trim_offset (MID_CODE),
        .bitstream   (bitstream),
        .out1        (),
        .out2        ()
    );

    // ------------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------------

    string parameters, bits_path, settings_path;
    int    samples, settle, tone_cycles, alias_cycles;
    real   tone_amplitude, alias_amplitude;

    initial begin
        if (!$value$plusargs("parameters=%s", parameters))   $fatal(1, "no +parameters=FILE");
        if (!$value$plusargs("bits=%s", bits_path))          $fatal(1, "no +bits=FILE");
        if (!$value$plusargs("settings=%s", settings_path))  $fatal(1, "no +settings=FILE");
        if (!$value$plusargs("samples=%d", samples))         $fatal(1, "no +samples=N");
        if (!$value$plusargs("tone_cycles=%d", tone_cycles)) $fatal(1, "no +tone_cycles=N");
        if (!$value$plusargs("tone_amplitude=%f", tone_amplitude)) $fatal(1, "no +tone_amplitude=V");
        if (!$value$plusargs("settle=%d", settle))           settle = 256;
        if (!$value$plusargs("alias_cycles=%d", alias_cycles)) alias_cycles = 0;
        if (!$value$plusargs("alias_amplitude=%f", alias_amplitude)) alias_amplitude = 0;
        if (samples < 1024 || tone_cycles < 1 || alias_cycles < 0)
            $fatal(1, "%0d samples with %0d and %0d tone cycles", samples, tone_cycles, alias_cycles);
    end

    // ------------------------------------------------------------------------------
    // Rail
    // ------------------------------------------------------------------------------

    // The rail is set half a step before each model step takes it. Each phase is
    // taken from the step count modulo the record, so it holds its precision
    // over millions of steps.
    longint step_count = 0;
    longint record_steps;

    function automatic real phase(input int cycles);
        return 2 * PI * real'((cycles * step_count) % record_steps) / real'(record_steps);
    endfunction

    initial begin
        #(STEP / 2);
        record_steps = 64 * longint'(samples);
        forever begin
            rail = MIDDLE + tone_amplitude * $sin(phase(tone_cycles));
            if (alias_cycles > 0) rail += alias_amplitude * $sin(phase(alias_cycles));
            step_count++;
            #(STEP);
        end
    end

    // ------------------------------------------------------------------------------
    // Clock and record
    // ------------------------------------------------------------------------------

    initial begin
        #(STEP / 2);
        forever begin
            clk = 1;
            #(PERIOD / 2);
            clk = 0;
            #(PERIOD / 2);
        end
    end

    int bits_file, settings_file;

    initial begin
        #(STEP / 4);
        model.load_parameters(parameters);
        bits_file = $fopen(bits_path, "w");
        if (bits_file == 0) $fatal(1, "%s: cannot write", bits_path);

        repeat (settle) @(posedge clk);
        repeat (samples) begin
            @(posedge clk);
            $fwrite(bits_file, "%b\n", bitstream);
        end
        $fclose(bits_file);

        settings_file = $fopen(settings_path, "w");
        if (settings_file == 0) $fatal(1, "%s: cannot write", settings_path);
        $fwrite(settings_file, "samples %0d\n", samples);
        $fwrite(settings_file, "rate %.6g\n", 1e9 / PERIOD);
        $fwrite(settings_file, "tone_cycles %0d\n", tone_cycles);
        $fwrite(settings_file, "tone_amplitude %.6g\n", tone_amplitude);
        $fwrite(settings_file, "alias_cycles %0d\n", alias_cycles);
        $fwrite(settings_file, "alias_amplitude %.6g\n", alias_amplitude);
        $fclose(settings_file);
        $finish;
    end

endmodule

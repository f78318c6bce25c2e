// ------------------------------------------------------------------------------
// railmeter_model.sv    Timed real-number model of the rail modulator
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

module railmeter_model #(
    parameter int BITS = 7
) (
    input  logic            clk,
    input  real             rail,
    input  logic [BITS-1:0] trim_gain,
    input  logic [BITS-1:0] trim_offset,
    output logic            bitstream,
    output real             out1,
    output real             out2
);

    // ------------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------------

    localparam real STEP      = 125.0 / 64;     // ns
    localparam real STEP_S    = STEP * 1e-9;
    localparam real PI        = 3.141592653589793;

    // Each OTA is a one-pole voltage source about the output level at which the
    // block simulations read its offset, so the DC gain acts about those levels.
    localparam real OUT1_HELD = 0.5;
    localparam real OUT2_HELD = 0.6;

    // states: C1's voltage (sum1 minus its bottom plate), out1, sum2, the node
    // between RD and Cd, out2; inputs: rail, dac1, dac2, one
    localparam int  STATES    = 5;
    localparam int  INPUTS    = 4;
    localparam int  SIZE      = STATES + INPUTS;

    // ------------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------------

    localparam int  OTHERS    = 32;
    localparam int  COUNT     = 6 + OTHERS + 2 * BITS;

    string others [0:OTHERS-1] = '{
        "rdac1", "dac1_high", "dac1_low", "dac2_high", "dac2_low",
        "dac1_rise_delay", "dac1_fall_delay", "dac_edge_time", "leak1",
        "c1", "rz", "rbal", "ota1_gain", "ota1_gbw", "ota1_offset", "out1_min", "out1_max",
        "r2", "r2g", "cff", "c2", "cd", "rd",
        "ota2_gain", "ota2_gbw", "ota2_offset", "out2_min", "out2_max",
        "comp_offset", "comp_hysteresis", "bit_delay", "noise_density"
    };

    string names  [0:COUNT-1];
    real   values [0:COUNT-1];
    bit    found  [0:COUNT-1];

    real temp, vdd, vref, vcm;
    real rin_zero, roff_zero, rin_bit [0:BITS-1], roff_bit [0:BITS-1];
    real rdac1, dac1_high, dac1_low, dac2_high, dac2_low;
    real dac1_rise_delay, dac1_fall_delay, dac_edge_time, leak1;
    real c1, rz, rbal, ota1_gain, ota1_gbw, ota1_offset, out1_min, out1_max;
    real r2, r2g, cff, c2, cd, rd;
    real ota2_gain, ota2_gbw, ota2_offset, out2_min, out2_max;
    real comp_offset, comp_hysteresis, bit_delay, noise_density;

    // temp, vdd and rbal are kept for the record. Rbal loads out1 as R2 does,
    // and ota1_gain is measured with both in place.

    // ------------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------------

    bit   loaded     = 0;
    logic decision   = 0;
    logic dac_bit    = 0;
    bit   dac_moving = 0;
    real  edge_start = -1;
    real  dac1_from, dac1_to, dac2_from, dac2_to;
    real  rin, roff, noise_sigma;

    real  x0, x1, x2, x3, x4;

    // one-step update, x(n+1) = phi x(n) + g r(n) + b(n)
    real  phi00, phi01;
    real  phi10, phi11;
    real  phi20, phi21, phi22, phi23, phi24;
    real  phi30, phi31, phi32, phi33, phi34;
    real  phi40, phi41, phi42, phi43, phi44;
    real  g0, g1, g2, g3, g4;
    real  b0, b1, b2, b3, b4;
    real  gamma [0:STATES-1][0:INPUTS-1];

    // discretization work
    real  lhs        [0:STATES-1][0:STATES-1];
    real  rhs        [0:STATES-1][0:SIZE-1];
    real  work       [0:SIZE-1][0:SIZE-1];
    real  power      [0:SIZE-1][0:SIZE-1];
    real  total      [0:SIZE-1][0:SIZE-1];
    real  product    [0:SIZE-1][0:SIZE-1];

    // ------------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------------

    // the file's names in order, with one chain step for each trim bit
    task automatic name_parameters();
        int n;
        names[0] = "temp";
        names[1] = "vdd";
        names[2] = "vref";
        names[3] = "vcm";
        names[4] = "rin_zero";
        n = 5;
        for (int i = 0; i < BITS; i++) names[n++] = $sformatf("rin_bit%0d", i);
        names[n++] = "roff_zero";
        for (int i = 0; i < BITS; i++) names[n++] = $sformatf("roff_bit%0d", i);
        for (int i = 0; i < OTHERS; i++) names[n++] = others[i];
    endtask

    function automatic int parameter_index(input string name);
        for (int i = 0; i < COUNT; i++)
            if (names[i] == name) return i;
        return -1;
    endfunction

    function automatic real parameter_value(input string name);
        return values[parameter_index(name)];
    endfunction

    task automatic load_parameters(input string path);
        int    file, index, fields, line_number;
        string line, name, rest;
        real   value;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "%s: cannot open the parameter file", path);
        name_parameters();
        for (int i = 0; i < COUNT; i++) found[i] = 0;

        line_number = 0;
        while ($fgets(line, file)) begin
            line_number++;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    line = line.substr(0, i - 1);
                    break;
                end
            name   = "";
            rest   = "";
            fields = $sscanf(line, "%s %f %s", name, value, rest);
            if (fields <= 0 || name == "") continue;
            if (fields != 2) $fatal(1, "%s:%0d: cannot read '%s'", path, line_number, line);
            index = parameter_index(name);
            if (index < 0) $fatal(1, "%s:%0d: unknown parameter %s", path, line_number, name);
            if (found[index]) $fatal(1, "%s:%0d: %s given twice", path, line_number, name);
            if (value != value) $fatal(1, "%s:%0d: %s is not a number", path, line_number, name);
            values[index] = value;
            found[index]  = 1;
        end
        $fclose(file);

        for (int i = 0; i < COUNT; i++)
            if (!found[i]) $fatal(1, "%s: no value for %s", path, names[i]);

        temp            = parameter_value("temp");
        vdd             = parameter_value("vdd");
        vref            = parameter_value("vref");
        vcm             = parameter_value("vcm");
        rin_zero        = parameter_value("rin_zero");
        roff_zero       = parameter_value("roff_zero");
        for (int i = 0; i < BITS; i++) begin
            rin_bit[i]  = parameter_value($sformatf("rin_bit%0d", i));
            roff_bit[i] = parameter_value($sformatf("roff_bit%0d", i));
        end
        rdac1           = parameter_value("rdac1");
        dac1_high       = parameter_value("dac1_high");
        dac1_low        = parameter_value("dac1_low");
        dac2_high       = parameter_value("dac2_high");
        dac2_low        = parameter_value("dac2_low");
        dac1_rise_delay = parameter_value("dac1_rise_delay");
        dac1_fall_delay = parameter_value("dac1_fall_delay");
        dac_edge_time   = parameter_value("dac_edge_time");
        leak1           = parameter_value("leak1");
        c1              = parameter_value("c1");
        rz              = parameter_value("rz");
        rbal            = parameter_value("rbal");
        ota1_gain       = parameter_value("ota1_gain");
        ota1_gbw        = parameter_value("ota1_gbw");
        ota1_offset     = parameter_value("ota1_offset");
        out1_min        = parameter_value("out1_min");
        out1_max        = parameter_value("out1_max");
        r2              = parameter_value("r2");
        r2g             = parameter_value("r2g");
        cff             = parameter_value("cff");
        c2              = parameter_value("c2");
        cd              = parameter_value("cd");
        rd              = parameter_value("rd");
        ota2_gain       = parameter_value("ota2_gain");
        ota2_gbw        = parameter_value("ota2_gbw");
        ota2_offset     = parameter_value("ota2_offset");
        out2_min        = parameter_value("out2_min");
        out2_max        = parameter_value("out2_max");
        comp_offset     = parameter_value("comp_offset");
        comp_hysteresis = parameter_value("comp_hysteresis");
        bit_delay       = parameter_value("bit_delay");
        noise_density   = parameter_value("noise_density");

        if (!(c1 > 0 && c2 > 0 && cff > 0 && cd > 0 && rz > 0 && rd > 0 && r2 > 0 && r2g > 0 && rdac1 > 0 && rbal > 0))
            $fatal(1, "%s: a capacitor or resistor is not positive", path);
        if (!(ota1_gain > 1 && ota2_gain > 1 && ota1_gbw > 0 && ota2_gbw > 0))
            $fatal(1, "%s: an OTA has no gain or bandwidth", path);
        if (!(out1_max > out1_min && out2_max > out2_min))
            $fatal(1, "%s: an OTA's output limits are crossed", path);
        if (dac_edge_time < 0 || bit_delay < 0 || noise_density < 0)
            $fatal(1, "%s: a delay, edge or noise density is negative", path);

        if (!loaded) begin
            x0 = vcm - OUT1_HELD;
            x1 = OUT1_HELD;
            x2 = vcm;
            x3 = dac2_low;
            x4 = OUT2_HELD;
        end
        dac1_from = dac_level1(dac_bit);
        dac1_to   = dac1_from;
        dac2_from = dac_level2(dac_bit);
        dac2_to   = dac2_from;
        discretize();
        loaded = 1;
    endtask

    // ------------------------------------------------------------------------------
    // Loop filter
    // ------------------------------------------------------------------------------

    // Rows of E dx/dt = A x + B u. sum1 carries no capacitance of its own, so
    // it is solved from the currents into it: h (Gin rail + Gdac dac1 + leak1 +
    // (C1's voltage + out1) / RZ), with h = 1 / (Gin + Gdac + Goff + 1 / RZ).
    task automatic discretize();
        real gin, gdac, goff, gz, gsum, h, beta1, beta2, tau1, tau2, held1, held2;
        real factor, norm, pivot;
        int  squarings, best;

        if ($isunknown(trim_gain) || $isunknown(trim_offset)) $fatal(1, "a trim pin is undriven");
        rin  = rin_zero;
        roff = roff_zero;
        for (int i = 0; i < BITS; i++) begin
            if (trim_gain[i])   rin  += rin_bit[i];
            if (trim_offset[i]) roff += roff_bit[i];
        end
        if (!(rin > 0 && roff > 0)) $fatal(1, "the trim codes give Rin %g and Roff %g Ohm", rin, roff);

        gin  = 1 / rin;
        gdac = 1 / rdac1;
        goff = 1 / roff;
        gz   = 1 / rz;
        gsum = gin + gdac + goff;
        h    = 1 / (gsum + gz);

        // The GBW parameters are crossovers of each OTA inside its integrator, so
        // the OTA's own unity-gain frequency is that divided by the feedback factor
        // at high frequency (C1 shorted, and C2 against Cff and Cd).
        beta1 = 1 / (1 + rz * gsum);
        beta2 = c2 / (c2 + cff + cd);
        tau1  = ota1_gain * beta1 / (2 * PI * ota1_gbw);
        tau2  = ota2_gain * beta2 / (2 * PI * ota2_gbw);
        held1 = OUT1_HELD + ota1_gain * (vcm + ota1_offset);
        held2 = OUT2_HELD + ota2_gain * (vcm + ota2_offset);

        for (int r = 0; r < STATES; r++)
            for (int c = 0; c < SIZE; c++) begin
                rhs[r][c] = 0;
                if (c < STATES) lhs[r][c] = 0;
            end

        // C1 dv/dt = (sum1 - v - out1) / RZ
        lhs[0][0]          = c1;
        rhs[0][0]          = -gz * h * gsum;
        rhs[0][1]          = -gz * h * gsum;
        rhs[0][STATES + 0] = gz * h * gin;
        rhs[0][STATES + 1] = gz * h * gdac;
        rhs[0][STATES + 3] = gz * h * leak1;

        // tau1 dout1/dt = 0.5 + A1 (vcm + offset1 - sum1) - out1
        lhs[1][1]          = tau1;
        rhs[1][0]          = -ota1_gain * h * gz;
        rhs[1][1]          = -ota1_gain * h * gz - 1;
        rhs[1][STATES + 0] = -ota1_gain * h * gin;
        rhs[1][STATES + 1] = -ota1_gain * h * gdac;
        rhs[1][STATES + 3] = held1 - ota1_gain * h * leak1;

        // Cff d(sum2 - out1)/dt + C2 d(sum2 - out2)/dt + Cd d(sum2 - direct)/dt
        //     = (out1 - sum2) / R2 - sum2 / R2g
        lhs[2][1]          = -cff;
        lhs[2][2]          = cff + c2 + cd;
        lhs[2][3]          = -cd;
        lhs[2][4]          = -c2;
        rhs[2][1]          = 1 / r2;
        rhs[2][2]          = -(1 / r2 + 1 / r2g);

        // Cd d(direct - sum2)/dt = (dac2 - direct) / RD
        lhs[3][2]          = -cd;
        lhs[3][3]          = cd;
        rhs[3][3]          = -1 / rd;
        rhs[3][STATES + 2] = 1 / rd;

        // tau2 dout2/dt = 0.6 + A2 (vcm + offset2 - sum2) - out2
        lhs[4][4]          = tau2;
        rhs[4][2]          = -ota2_gain;
        rhs[4][4]          = -1;
        rhs[4][STATES + 3] = held2;

        // E \ [A B]
        for (int k = 0; k < STATES; k++) begin
            best = k;
            for (int r = k + 1; r < STATES; r++)
                if ((lhs[r][k] < 0 ? -lhs[r][k] : lhs[r][k]) > (lhs[best][k] < 0 ? -lhs[best][k] : lhs[best][k])) best = r;
            for (int c = 0; c < SIZE; c++) begin
                if (c < STATES) begin
                    pivot = lhs[k][c]; lhs[k][c] = lhs[best][c]; lhs[best][c] = pivot;
                end
                pivot = rhs[k][c]; rhs[k][c] = rhs[best][c]; rhs[best][c] = pivot;
            end
            pivot = lhs[k][k];
            if (pivot == 0) $fatal(1, "the loop filter's capacitance matrix is singular");
            for (int c = 0; c < SIZE; c++) begin
                if (c < STATES) lhs[k][c] /= pivot;
                rhs[k][c] /= pivot;
            end
            for (int r = 0; r < STATES; r++)
                if (r != k && lhs[r][k] != 0) begin
                    factor = lhs[r][k];
                    for (int c = 0; c < SIZE; c++) begin
                        if (c < STATES) lhs[r][c] -= factor * lhs[k][c];
                        rhs[r][c] -= factor * rhs[k][c];
                    end
                end
        end

        // The update is exact for inputs held over the step: the top rows of
        // exp([[E\A, E\B], [0, 0]] step), by scaling and squaring a Taylor series.
        norm = 0;
        for (int r = 0; r < SIZE; r++)
            for (int c = 0; c < SIZE; c++) begin
                work[r][c] = r < STATES ? rhs[r][c] * STEP_S : 0;
                norm += work[r][c] < 0 ? -work[r][c] : work[r][c];
            end
        squarings = 0;
        while (norm > 0.25) begin
            norm /= 2;
            squarings++;
        end
        for (int r = 0; r < SIZE; r++)
            for (int c = 0; c < SIZE; c++) begin
                work[r][c] /= 2.0 ** squarings;
                power[r][c] = r == c ? 1 : 0;
                total[r][c] = power[r][c];
            end
        for (int n = 1; n <= 16; n++) begin
            for (int r = 0; r < SIZE; r++)
                for (int c = 0; c < SIZE; c++) begin
                    product[r][c] = 0;
                    for (int k = 0; k < SIZE; k++) product[r][c] += power[r][k] * work[k][c];
                end
            for (int r = 0; r < SIZE; r++)
                for (int c = 0; c < SIZE; c++) begin
                    power[r][c] = product[r][c] / n;
                    total[r][c] += power[r][c];
                end
        end
        repeat (squarings) begin
            for (int r = 0; r < SIZE; r++)
                for (int c = 0; c < SIZE; c++) begin
                    product[r][c] = 0;
                    for (int k = 0; k < SIZE; k++) product[r][c] += total[r][k] * total[k][c];
                end
            for (int r = 0; r < SIZE; r++)
                for (int c = 0; c < SIZE; c++)
                    total[r][c] = product[r][c];
        end

        // integrator1 does not see integrator2, so its rows have two terms
        if (total[0][2] != 0 || total[0][3] != 0 || total[0][4] != 0 || total[1][2] != 0 || total[1][3] != 0 || total[1][4] != 0)
            $fatal(1, "integrator1's update depends on integrator2");
        phi00 = total[0][0]; phi01 = total[0][1];
        phi10 = total[1][0]; phi11 = total[1][1];
        phi20 = total[2][0]; phi21 = total[2][1]; phi22 = total[2][2]; phi23 = total[2][3]; phi24 = total[2][4];
        phi30 = total[3][0]; phi31 = total[3][1]; phi32 = total[3][2]; phi33 = total[3][3]; phi34 = total[3][4];
        phi40 = total[4][0]; phi41 = total[4][1]; phi42 = total[4][2]; phi43 = total[4][3]; phi44 = total[4][4];
        for (int r = 0; r < STATES; r++)
            for (int c = 0; c < INPUTS; c++)
                gamma[r][c] = total[r][STATES + c];
        g0 = gamma[0][0]; g1 = gamma[1][0]; g2 = gamma[2][0]; g3 = gamma[3][0]; g4 = gamma[4][0];
        dac_inputs(1);

        // Held white noise of variance density^2 / (2 step) has the given
        // one-sided density below the step rate.
        noise_sigma = noise_density / $sqrt(2 * STEP_S);
    endtask

    // DAC and constant terms of the update, for one share of the edge done
    task automatic dac_inputs(input real share);
        real dac1, dac2;
        dac1 = dac1_from + (dac1_to - dac1_from) * share;
        dac2 = dac2_from + (dac2_to - dac2_from) * share;
        b0 = gamma[0][1] * dac1 + gamma[0][2] * dac2 + gamma[0][3];
        b1 = gamma[1][1] * dac1 + gamma[1][2] * dac2 + gamma[1][3];
        b2 = gamma[2][1] * dac1 + gamma[2][2] * dac2 + gamma[2][3];
        b3 = gamma[3][1] * dac1 + gamma[3][2] * dac2 + gamma[3][3];
        b4 = gamma[4][1] * dac1 + gamma[4][2] * dac2 + gamma[4][3];
    endtask

    always @(trim_gain, trim_offset)
        if (loaded) discretize();

    // ------------------------------------------------------------------------------
    // Comparator, retiming and DAC
    // ------------------------------------------------------------------------------

    function automatic real dac_level1(input logic value);
        return value ? dac1_low : dac1_high;
    endfunction

    function automatic real dac_level2(input logic value);
        return value ? dac2_high : dac2_low;
    endfunction

    function automatic real ramp_time();
        return dac_edge_time > 1e-15 ? dac_edge_time / 0.8 : 1e-15;
    endfunction

    function automatic real ramp_area(input real x);
        if (x <= 0) return 0;
        if (x >= 1) return x - 0.5;
        return 0.5 * x * x;
    endfunction

    // Share of the edge done, averaged over one step. The average rather than a
    // sample keeps each pulse's charge exact wherever its edges fall in a step.
    function automatic real edge_share(input real start, input real finish);
        real span;
        span = ramp_time();
        return span * (ramp_area((finish - edge_start) / span) - ramp_area((start - edge_start) / span)) / (finish - start);
    endfunction

    initial bitstream = 0;

    always @(posedge clk)
        if (loaded)
            decision <= out2 > vref + comp_offset + (decision ? -0.5 : 0.5) * comp_hysteresis;

    // dac2 is given dac1's crossing instant, because both inverters hang on one bit.
    always @(negedge clk)
        if (loaded) begin
            bitstream <= #(bit_delay * 1e9) decision;
            if (decision !== dac_bit) begin
                dac1_from  = dac_level1(dac_bit);
                dac2_from  = dac_level2(dac_bit);
                dac1_to    = dac_level1(decision);
                dac2_to    = dac_level2(decision);
                edge_start = $realtime * 1e-9 + bit_delay + (decision ? dac1_fall_delay : dac1_rise_delay) - ramp_time() / 2;
                dac_bit    = decision;
                dac_moving = 1;
            end
        end

    // ------------------------------------------------------------------------------
    // Step
    // ------------------------------------------------------------------------------

    localparam int NOISE_SIZE = 65536;

    integer      seed = 1;
    int unsigned pick;
    real         draws [0:NOISE_SIZE-1];
    real         now, share, input_rail, y0, y1, y2, y3, y4;

    initial begin
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        out1 = OUT1_HELD;
        out2 = OUT2_HELD;

        // A call of $dist_normal costs a third of a step in vvp, so the step
        // takes seeded draws from a table at indices of a linear congruential
        // sequence. The chance that two steps share a draw is 1 in 65536.
        for (int i = 0; i < NOISE_SIZE; i++) draws[i] = 1e-6 * $dist_normal(seed, 0, 1000000);
        pick = seed;
        wait (loaded);

        // Each step integrates the interval that has just ended, so that an edge
        // scheduled by the falling clock edge in the same time slot is never missed.
        forever begin
            #(STEP);
            if (dac_moving) begin
                now   = $realtime * 1e-9;
                share = edge_share(now - STEP_S, now);
                if (share > 1 - 1e-9) begin
                    share      = 1;
                    dac_moving = 0;
                end
                dac_inputs(share);
            end
            pick       = pick * 1664525 + 1013904223;
            input_rail = rail + noise_sigma * draws[pick[31:16]];

            y0 = phi00 * x0 + phi01 * x1 + g0 * input_rail + b0;
            y1 = phi10 * x0 + phi11 * x1 + g1 * input_rail + b1;
            y2 = phi20 * x0 + phi21 * x1 + phi22 * x2 + phi23 * x3 + phi24 * x4 + g2 * input_rail + b2;
            y3 = phi30 * x0 + phi31 * x1 + phi32 * x2 + phi33 * x3 + phi34 * x4 + g3 * input_rail + b3;
            y4 = phi40 * x0 + phi41 * x1 + phi42 * x2 + phi43 * x3 + phi44 * x4 + g4 * input_rail + b4;

            x0 = y0;
            x1 = y1 < out1_min ? out1_min : y1 > out1_max ? out1_max : y1;
            x2 = y2;
            x3 = y3;
            x4 = y4 < out2_min ? out2_min : y4 > out2_max ? out2_max : y4;

            out1 = x1;
            out2 = x4;
        end
    end

endmodule

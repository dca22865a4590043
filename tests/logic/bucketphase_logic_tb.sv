// Bucketphase logic testbench

`timescale 1ns / 1ps

module bucketphase_logic_tb;

    localparam int    CYCLES          = 121000;
    localparam int    SEED            = 1729;
    localparam int    RESET_CYCLES    = 4;
    localparam int    MIDRUN_RESET    = 60000;
    localparam int    VALID_EDGE      = 6;
    localparam int    LATENCY         = 3;
    localparam int    QUIET_EDGES     = 10;
    localparam int    WRONG_BIT_ODDS  = 24;
    localparam real   RATE_LOW        = 4.0;
    localparam real   RATE_HIGH       = 24.0;
    localparam real   PERIOD          = 4.0;
    localparam real   Q_DELAY         = 0.3;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [13:0] q_p = '0;
    logic [13:0] q_n = '0;
    logic [5:0]  code;
    logic        valid;

    bucketphase_logic dut (
        .clk   (clk),
        .rst_n (rst_n),
        .q_p   (q_p),
        .q_n   (q_n),
        .code  (code),
        .valid (valid)
    );

    always #(PERIOD / 2) clk = ~clk;

    integer seed = SEED;

    real phase_p, phase_n;
    real rate_p, rate_n;

    // Reference history, indexed by sample
    int  reference_p [0:CYCLES + 8];
    int  reference_n [0:CYCLES + 8];
    bit  wrong_bit   [0:CYCLES + 8];

    int  failures;
    int  cycles_checked;
    int  wrong_bits;
    int  edge_shifts;
    int  full_scale_steps;
    int  drift;
    int  edges_since_release;
    bit  in_reset;
    bit  flip_seen [0:27][0:13];
    logic [13:0] thermometer_table [0:27];

    // Uniform draw in [0, 1)
    function automatic real uniform();
        uniform = ($random(seed) & 32'h7fff_ffff) / 2147483648.0;
    endfunction

    function automatic int pick(input int count);
        pick = ($random(seed) & 32'h7fff_ffff) % count;
    endfunction

    // Ideal thermometer of a phase position
    function automatic logic [13:0] thermometer(input int position);
        for (int j = 0; j < 14; j++)
            thermometer[j] = (((position - j) % 28 + 28) % 28) < 14;
    endfunction

    // Popcount decode of the specification
    function automatic int reference_decode(input logic [13:0] d);
        reference_decode = d[0] ? $countones(d) - 1 : 27 - $countones(d);
    endfunction

    function automatic int modulo28(input int value);
        modulo28 = ((value % 28) + 28) % 28;
    endfunction

    // Move a ring rate one cycle on
    function automatic real next_rate(input real rate);
        real draw;
        draw = uniform();
        if (draw < 1.0 / 4000.0) begin
            full_scale_steps++;
            next_rate = (rate < (RATE_LOW + RATE_HIGH) / 2.0) ? RATE_HIGH : RATE_LOW;
        end else if (draw < 1.0 / 1500.0) begin
            next_rate = RATE_LOW + (RATE_HIGH - RATE_LOW) * uniform();
        end else begin
            next_rate = rate + 0.1 * (uniform() - 0.5);
            if (next_rate > RATE_HIGH)
                next_rate = 2.0 * RATE_HIGH - next_rate;
            if (next_rate < RATE_LOW)
                next_rate = 2.0 * RATE_LOW - next_rate;
        end
    endfunction

    function automatic real wrap28(input real value);
        wrap28 = value - 28.0 * $floor(value / 28.0);
    endfunction

    // Start both rings anew
    task automatic randomise_rings();
        phase_p = 28.0 * uniform();
        phase_n = 28.0 * uniform();
        rate_p  = RATE_LOW + (RATE_HIGH - RATE_LOW) * uniform();
        rate_n  = RATE_LOW + (RATE_HIGH - RATE_LOW) * uniform();
    endtask

    // Drive the sampler outputs for one sample
    task automatic drive_sample(input int sample);
        int          position_p, position_n;
        logic [13:0] ideal_p, ideal_n;
        int          ring, bit_index;

        phase_p = wrap28(phase_p + rate_p);
        phase_n = wrap28(phase_n + rate_n);
        rate_p  = next_rate(rate_p);
        rate_n  = next_rate(rate_n);

        position_p = int'($floor(phase_p));
        position_n = int'($floor(phase_n));
        ideal_p    = thermometer_table[position_p];
        ideal_n    = thermometer_table[position_n];

        reference_p[sample] = reference_decode(ideal_p);
        reference_n[sample] = reference_decode(ideal_n);
        wrong_bit[sample]   = 1'b0;

        // Corrupt one bit of one ring now and then
        if (!in_reset && edges_since_release >= QUIET_EDGES && pick(WRONG_BIT_ODDS) == 0) begin
            ring      = pick(2);
            bit_index = pick(14);
            if (ring == 0) begin
                ideal_p[bit_index] = ~ideal_p[bit_index];
                flip_seen[position_p][bit_index] = 1'b1;
            end else begin
                ideal_n[bit_index] = ~ideal_n[bit_index];
                flip_seen[position_n][bit_index] = 1'b1;
            end
            wrong_bit[sample] = 1'b1;
            wrong_bits++;
        end

        q_p = ideal_p;
        q_n = ideal_n;
    endtask

    // Compare one output cycle
    task automatic check_outputs(input int edge_index);
        int  sample;
        int  expected;
        int  error;
        int  allowance;
        bit  expect_valid;

        expect_valid = !in_reset && edges_since_release >= VALID_EDGE;

        if (valid !== expect_valid) begin
            failures++;
            if (failures <= 10)
                $display("FAIL edge %0d: valid %b, expected %b", edge_index, valid, expect_valid);
        end

        if (!expect_valid) begin
            drift = 0;
            return;
        end

        sample   = edge_index - LATENCY;
        expected = modulo28(reference_n[sample] - reference_n[sample - 1])
                 - modulo28(reference_p[sample] - reference_p[sample - 1]);

        if ($isunknown(code)) begin
            failures++;
            if (failures <= 10)
                $display("FAIL edge %0d: code unknown", edge_index);
            cycles_checked++;
            return;
        end

        // A wrong bit may shift its ring by one count, which shows up as
        // opposite errors in two successive codes. The running sum of the
        // errors is the present shift, and it must stay within one count on
        // a sample with a wrong bit and at zero on every other sample.
        error     = $signed(code) - expected;
        drift    += error;
        allowance = wrong_bit[sample] ? 1 : 0;
        if (drift != 0)
            edge_shifts++;
        if (drift > allowance || drift < -allowance) begin
            failures++;
            if (failures <= 10)
                $display("FAIL edge %0d: code %0d, expected %0d, shift %0d, allowed %0d",
                         edge_index, $signed(code), expected, drift, allowance);
            drift = 0;
        end
        cycles_checked++;
    endtask

    initial begin
        int combinations;

        failures         = 0;
        cycles_checked   = 0;
        wrong_bits       = 0;
        edge_shifts      = 0;
        full_scale_steps = 0;
        drift            = 0;
        in_reset         = 1'b1;
        edges_since_release = 0;

        $display("bucketphase_logic_tb: seed %0d, %0d cycles", SEED, CYCLES);
        for (int position = 0; position < 28; position++)
            thermometer_table[position] = thermometer(position);
        randomise_rings();

        for (int edge_index = 0; edge_index < CYCLES; edge_index++) begin
            @(posedge clk);
            if (!in_reset)
                edges_since_release++;

            #(Q_DELAY);
            drive_sample(edge_index);

            // Apply reset between edges
            #(PERIOD / 2 - Q_DELAY - 0.5);
            if (edge_index == RESET_CYCLES || edge_index == MIDRUN_RESET + RESET_CYCLES) begin
                rst_n    = 1'b1;
                in_reset = 1'b0;
                edges_since_release = 0;
            end
            if (edge_index == MIDRUN_RESET) begin
                rst_n    = 1'b0;
                in_reset = 1'b1;
                randomise_rings();
                $display("  edge %0d: reset asserted mid-run", edge_index);
            end

            @(negedge clk);
            check_outputs(edge_index);

            if (edge_index % 20000 == 0 && edge_index > 0)
                $display("  edge %0d: %0d codes compared, %0d failures", edge_index,
                         cycles_checked, failures);
        end

        combinations = 0;
        for (int position = 0; position < 28; position++)
            for (int j = 0; j < 14; j++)
                combinations += flip_seen[position][j];

        $display("  wrong bits injected %0d, phase/bit pairs covered %0d of 392",
                 wrong_bits, combinations);
        $display("  cycles with a one-count shift %0d, full-scale steps %0d",
                 edge_shifts, full_scale_steps);
        $display("failures = %0d", failures);
        $display("cycles_checked = %0d", cycles_checked);
        $finish;
    end

endmodule

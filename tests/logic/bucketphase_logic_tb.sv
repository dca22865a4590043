// Bucketphase logic testbench

`timescale 1ns / 1ps

module bucketphase_logic_tb;

    localparam int  CYCLES  = 121000;
    localparam real PERIOD  = 4.0;
    localparam real Q_DELAY = 0.3;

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

    // One cycle a word: rst_n, q_n, q_p, expected valid, expected code
    logic [35:0] cases [0:CYCLES - 1];
    string       words_file;

    int failures;
    int cycles_checked;
    int unknown_outputs;
    int bubbles;

    function automatic bit one_bubble(input logic [13:0] word);
        logic [27:0] level;
        int          edges;
        level = {~word, word};
        edges = 0;
        for (int j = 0; j < 28; j++)
            edges += level[j] != level[(j + 1) % 28];
        one_bubble = edges > 2;
    endfunction

    // Compare the outputs after one rising edge
    task automatic check_outputs(input int cycle);
        logic       expect_valid;
        logic [5:0] expect_code;

        expect_valid = cases[cycle][6];
        expect_code  = cases[cycle][5:0];

        // Icarus 13 reports $isunknown true for some fully known concatenations, so the
        // reduction XOR tests for x and z instead.
        if ((^{valid, code} === 1'bx) && (expect_valid || ^valid === 1'bx)) begin
            unknown_outputs++;
            failures++;
            if (failures <= 10)
                $display("FAIL cycle %0d: valid %b, code %b unknown", cycle, valid, code);
            return;
        end
        if (valid !== expect_valid) begin
            failures++;
            if (failures <= 10)
                $display("FAIL cycle %0d: valid %b, expected %b", cycle, valid, expect_valid);
            return;
        end
        if (!expect_valid)
            return;

        cycles_checked++;
        if (code !== expect_code) begin
            failures++;
            if (failures <= 10)
                $display("FAIL cycle %0d: code %0d, expected %0d", cycle, $signed(code), $signed(expect_code));
        end
    endtask

    initial begin
        if (!$value$plusargs("words=%s", words_file))
            words_file = "tests/cases/logic_words.txt";
        $readmemh(words_file, cases);
        if (^cases[0] === 1'bx || ^cases[CYCLES - 1] === 1'bx) begin
            $display("error: %s holds fewer than %0d cycles", words_file, CYCLES);
            $finish;
        end

        failures        = 0;
        cycles_checked  = 0;
        unknown_outputs = 0;
        bubbles         = 0;
        $display("bucketphase_logic_tb: %0d cycles from %s", CYCLES, words_file);

        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            @(posedge clk);

            // Drive the sampler words after the flip-flops' clock-to-output time
            #(Q_DELAY);
            q_n = cases[cycle][34:21];
            q_p = cases[cycle][20:7];
            bubbles += one_bubble(q_n) + one_bubble(q_p);

            // Move reset between edges
            #(PERIOD / 2 - Q_DELAY - 0.5);
            rst_n = cases[cycle][35];

            @(negedge clk);
            check_outputs(cycle);

            if (cycle % 20000 == 0 && cycle > 0)
                $display("  cycle %0d: %0d codes compared, %0d failures", cycle, cycles_checked, failures);
        end

        $display("  words with a bubble %0d", bubbles);
        $display("failures = %0d", failures);
        $display("cycles_checked = %0d", cycles_checked);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule

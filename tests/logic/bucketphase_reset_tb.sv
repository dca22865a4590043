// Bucketphase logic reset test

`timescale 1ns / 1ps

module bucketphase_reset_tb;

    localparam int  SEED         = 4242;
    localparam int  IDLE_CYCLES  = 3;
    localparam int  RESET_CYCLES = 4;
    localparam int  RUN_CYCLES   = 5000;
    localparam real PERIOD       = 4.0;
    localparam real Q_DELAY      = 0.3;

    logic        clk = 1'b0;
    logic        rst_n;
    logic [13:0] q_p;
    logic [13:0] q_n;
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
    int     unknown_outputs;
    int     unknown_before;
    int     cycles_sampled;

    function automatic int count_unknown();
        logic [6:0] outputs;
        outputs = {code, valid};
        count_unknown = 0;
        for (int b = 0; b < 7; b++)
            if ($isunknown(outputs[b]))
                count_unknown++;
    endfunction

    // Random ring position as a sampler word
    function automatic logic [13:0] random_word();
        int position;
        position = ($random(seed) & 32'h7fff_ffff) % 28;
        for (int j = 0; j < 14; j++)
            random_word[j] = (((position - j) % 28 + 28) % 28) < 14;
    endfunction

    initial begin
        unknown_outputs = 0;
        cycles_sampled  = 0;

        // Start with every register and the sampler unknown
        rst_n = 1'b1;
        q_p   = 'x;
        q_n   = 'x;
        #(PERIOD / 4);
        unknown_before = count_unknown();
        $display("bucketphase_reset_tb: %0d of 7 output bits unknown before reset", unknown_before);
        if (unknown_before != 7)
            $fatal(1, "outputs are known before reset, so the test proves nothing");

        repeat (IDLE_CYCLES) @(posedge clk);

        // Assert reset between edges
        #(PERIOD / 4);
        rst_n = 1'b0;
        $display("  reset asserted at %0t", $time);

        for (int cycle = 0; cycle < RESET_CYCLES + RUN_CYCLES; cycle++) begin
            @(posedge clk);
            #(Q_DELAY);
            q_p = random_word();
            q_n = random_word();
            if (cycle == RESET_CYCLES) begin
                #(PERIOD / 4);
                rst_n = 1'b1;
                $display("  reset released at %0t", $time);
            end

            @(negedge clk);
            unknown_outputs += count_unknown();
            cycles_sampled++;
        end

        $display("  %0d cycles sampled after reset assertion", cycles_sampled);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule

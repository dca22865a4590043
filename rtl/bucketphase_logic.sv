// Bucketphase decoder logic

module bucketphase_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [13:0] q_p,
    input  logic [13:0] q_n,
    output logic [5:0]  code,
    output logic        valid
);

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [4:0] advance_p;
    logic [4:0] advance_n;
    logic [1:0] fill;

    // Synchronise the reset release
    // rst_n may come from another clock domain, so it clears the logic at once
    // but is released only on the second clock edge.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // Decode both rings
    bucketphase_ring_decode ring_p (
        .clk     (clk),
        .reset_n (reset_n),
        .q       (q_p),
        .advance (advance_p)
    );

    bucketphase_ring_decode ring_n (
        .clk     (clk),
        .reset_n (reset_n),
        .q       (q_n),
        .advance (advance_n)
    );

    // Subtract the halves
    // Both advances are 5-bit unsigned, so the difference always fits -32..31
    // and the clip needs no logic.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            code <= '0;
        else
            code <= {1'b0, advance_n} - {1'b0, advance_p};

    // Count the pipeline fill
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            fill  <= '0;
            valid <= 1'b0;
        end else begin
            if (fill != 2'd3)
                fill <= fill + 2'd1;
            valid <= (fill == 2'd3);
        end

endmodule

// Ring phase decoder

module bucketphase_ring_decode (
    input  logic        clk,
    input  logic        reset_n,
    input  logic [13:0] q,
    output logic [4:0]  advance
);

    logic [27:0] level;
    logic [27:0] filtered;
    logic [13:0] odd_edge;
    logic [4:0]  position;
    logic [5:0]  step_direct;
    logic [5:0]  step_wrapped;
    logic [4:0]  advance_next;
    logic [4:0]  phase;
    logic [4:0]  phase_previous;

    // Extend to all 28 phases
    assign level = {~q, q};

    // Remove single bubbles
    // The majority is self-dual, so the upper half is the complement of the lower.
    for (genvar k = 0; k < 14; k++) begin : bubble_filter
        localparam int BEFORE = (k + 27) % 28;
        localparam int AFTER  = k + 1;

        assign filtered[k] = (level[BEFORE] & level[k])
                           | (level[k] & level[AFTER])
                           | (level[BEFORE] & level[AFTER]);
    end

    assign filtered[27:14] = ~filtered[13:0];

    // Encode the leading edge
    // The filtered word holds one run of 14 ones ending at the phase, so the
    // edge lies in positions a..b exactly when filtered[a] & ~filtered[b + 1].
    // Each bit ORs the runs of positions that set it.
    for (genvar k = 1; k < 28; k += 2) begin : odd_position
        assign odd_edge[k / 2] = filtered[k] & ~filtered[(k + 1) % 28];
    end

    assign position[0] = |odd_edge;
    assign position[1] = (filtered[2]  & ~filtered[4])  | (filtered[6]  & ~filtered[8])
                       | (filtered[10] & ~filtered[12]) | (filtered[14] & ~filtered[16])
                       | (filtered[18] & ~filtered[20]) | (filtered[22] & ~filtered[24])
                       | (filtered[26] & ~filtered[0]);
    assign position[2] = (filtered[4]  & ~filtered[8])  | (filtered[12] & ~filtered[16])
                       | (filtered[20] & ~filtered[24]);
    assign position[3] = (filtered[8]  & ~filtered[16]) | (filtered[24] & ~filtered[0]);
    assign position[4] =  filtered[16] & ~filtered[0];

    // Step modulo 28 from two candidates
    // A word with several edges can encode 28..31. Every later register is
    // wide enough for any result, so such a word spoils two codes and no more.
    assign step_direct  = {1'b0, phase} - {1'b0, phase_previous};
    assign step_wrapped = {1'b0, phase} + 6'd28 - {1'b0, phase_previous};
    assign advance_next = step_direct[5] ? step_wrapped[4:0] : step_direct[4:0];

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            phase          <= '0;
            phase_previous <= '0;
            advance        <= '0;
        end else begin
            phase          <= position;
            phase_previous <= phase;
            advance        <= advance_next;
        end

endmodule

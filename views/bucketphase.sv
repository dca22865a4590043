// Bucketphase behavioural view

`timescale 1ns / 1ps

// The defaults follow ring N of the typical corner's ring runs at 27 C (extracted vi_ring), with
// the V/I current normalised to its value at zero input. The view is of a part after production
// trim, so trim and btrim change nothing here.
module bucketphase #(
    // V/I current I(u) = I0 + G1 u + G2 u^2 + G3 u^3, u the pin less vcm
    parameter real VI_I0      = 1.0,
    parameter real VI_G1      = -1.0,
    parameter real VI_G2      = 0.0,
    parameter real VI_G3      = 0.0,
    // ring frequency f = sum Bk ((I - I0) / I0)^k in Hz
    parameter real RING_B0    = 131.466571e6,
    parameter real RING_B1    = 365.541667e6,
    parameter real RING_B2    = -236.928571e6,
    parameter real RING_B3    = -719.166667e6,
    parameter real VCM_V      = 0.561,
    parameter real PERIOD_NS  = 4.0,
    parameter real START_N    = 0.137,
    parameter real START_P    = 0.611
) (
`ifdef USE_POWER_PINS
    inout  wire        vdd,
    inout  wire        vss,
`endif
    input  real        vinp,
    input  real        vinn,
    output real        vcm,
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] trim,
    input  logic [4:0] btrim,
    output logic [5:0] code,
    output logic       valid
);

    localparam int  PHASES   = 28;
    localparam int  SUBSTEPS = 8;
    localparam real PI       = 3.14159265358979323846;

    assign vcm = VCM_V;

    real         pin_n [0:SUBSTEPS];
    real         pin_p [0:SUBSTEPS];
    real         phase_n = START_N;
    real         phase_p = START_P;
    bit          started = 1'b0;
    logic [13:0] q_n = '0;
    logic [13:0] q_p = '0;

    function automatic real frequency(input real u);
        real current, relative;
        current  = VI_I0 + VI_G1 * u + VI_G2 * u * u + VI_G3 * u * u * u;
        relative = (current - VI_I0) / VI_I0;
        frequency = RING_B0 + relative * (RING_B1 + relative * (RING_B2 + relative * RING_B3));
    endfunction

    // Simpson's rule over one clock period, in ring cycles
    function automatic real advance(input bit ring_n);
        real total, u;
        total = 0.0;
        for (int s = 0; s <= SUBSTEPS; s++) begin
            u = ring_n ? pin_n[s] : pin_p[s];
            total += frequency(u) * ((s == 0 || s == SUBSTEPS) ? 1.0 : (s % 2 ? 4.0 : 2.0));
        end
        advance = total * PERIOD_NS * 1e-9 / (3.0 * SUBSTEPS);
    endfunction

    // Sampler decisions: ph[k] against ph[k + 14], ideal flip-flops, sub-rings in quadrature
    function automatic logic [13:0] sample(input real phase);
        for (int k = 0; k < PHASES / 2; k++)
            sample[k] = $sin(2.0 * PI * (phase - real'(k) / PHASES)) > 0.0;
    endfunction

    // Rings integrated between clock edges
    always @(posedge clk) begin : rings
        pin_n[SUBSTEPS] = vinn - VCM_V;
        pin_p[SUBSTEPS] = vinp - VCM_V;
        if (started) begin
            phase_n += advance(1'b1);
            phase_p += advance(1'b0);
        end
        started = 1'b1;
        q_n <= #0.3 sample(phase_n);
        q_p <= #0.3 sample(phase_p);

        pin_n[0] = vinn - VCM_V;
        pin_p[0] = vinp - VCM_V;
        for (int s = 1; s < SUBSTEPS; s++) begin
            #(PERIOD_NS / SUBSTEPS);
            pin_n[s] = vinn - VCM_V;
            pin_p[s] = vinp - VCM_V;
        end
    end

    bucketphase_logic logic_core (
        .clk   (clk),
        .rst_n (rst_n),
        .q_p   (q_p),
        .q_n   (q_n),
        .code  (code),
        .valid (valid)
    );

endmodule

// Bucketphase behavioural view testbench

`timescale 1ns / 1ps

module bucketphase_view_tb;

    localparam real PI     = 3.14159265358979323846;
    localparam real PERIOD = 4.0;
    localparam real VCM    = 0.561;

    real amplitude = 0.4;
    real cycles    = 1.0;
    int  record    = 256;
    int  edges     = 300;

    real         vinp, vinn, vcm;
    logic        clk = 1'b0;
    logic        rst_n;
    logic [5:0]  code;
    logic        valid;
    wire         vdd, vss;
    real         time_ns;

    bucketphase #(.VCM_V(VCM)) dut (
        .vdd   (vdd),
        .vss   (vss),
        .vinp  (vinp),
        .vinn  (vinn),
        .vcm   (vcm),
        .clk   (clk),
        .rst_n (rst_n),
        .trim  (8'd128),
        .btrim (5'd16),
        .code  (code),
        .valid (valid)
    );

    // Differential tone, time counted from the first rising edge
    // It is updated half a step before each instant that the view samples, to avoid a race.
    initial #(PERIOD / 128) forever begin
        time_ns = $realtime + PERIOD / 128 - PERIOD / 2;
        vinp = VCM + amplitude / 2 * $sin(2.0 * PI * cycles / record * time_ns / PERIOD);
        vinn = VCM - amplitude / 2 * $sin(2.0 * PI * cycles / record * time_ns / PERIOD);
        #(PERIOD / 64);
    end

    always #(PERIOD / 2) clk = ~clk;

    initial begin
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("cycles=%f", cycles));
        void'($value$plusargs("record=%d", record));
        void'($value$plusargs("edges=%d", edges));
        rst_n = 1'b0;
        #1 rst_n = 1'b1;
        for (int edge_index = 0; edge_index < edges; edge_index++) begin
            @(posedge clk);
            @(negedge clk);
            if (valid === 1'b1)
                $display("code %0d %0d", edge_index, $signed(code));
        end
        $finish;
    end

endmodule

// Bucketphase logic for ngspice co-simulation

`timescale 1ns / 1ps

// d_cosim takes the input ports first and then the outputs, each in the
// order declared here and each vector most significant bit first.
module bucketphase_cosim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [13:0] q_p,
    input  logic [13:0] q_n,
    output logic [5:0]  code,
    output logic        valid
);

    bucketphase_logic logic_core (
        .clk   (clk),
        .rst_n (rst_n),
        .q_p   (q_p),
        .q_n   (q_n),
        .code  (code),
        .valid (valid)
    );

    // Dump the logic on request
    // ngspice reads an = inside a quoted model parameter as an assignment, so
    // the file is named with +vcd+PATH rather than +vcd=PATH.
    string vcd_path;

    initial
        if ($value$plusargs("vcd+%s", vcd_path)) begin
            $dumpfile(vcd_path);
            $dumpvars(0, logic_core);
        end

endmodule

// ============================================================================
// henna_select_cosim.sv   henna_select wrapped for ngspice d_cosim
// ============================================================================

// The d_cosim instance lists its nodes most significant bit first, inputs
// {freeze, rst_n, clk, code[6:0]} and outputs {ptr[5:0], sel[63:32],
// sel[31:0]}. vlnggen takes the ports in the order of Verilator's header,
// which sorts them by storage size (up to 8, 16, 32 and 64 bits) and keeps
// declaration order within a size, so the outputs are declared in that
// order. No output is wider than 32 bits, because the ngspice shim tests
// output bits with an int mask, which misreads bits 31 to 63 of a 64-bit
// port, and a port over 64 bits does not compile.

module henna_select_cosim (
    input  logic [9:0]  controls,
    output logic [5:0]  pointer,
    output logic [31:0] select_high,
    output logic [31:0] select_low
);

    logic [63:0] sel;

    henna_select select (
        .clk    (controls[7]),
        .rst_n  (controls[8]),
        .freeze (controls[9]),
        .code   (controls[6:0]),
        .sel    (sel),
        .ptr    (pointer)
    );

    assign select_high = sel[63:32];
    assign select_low  = sel[31:0];

endmodule

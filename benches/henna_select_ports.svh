// ============================================================================
// henna_select_ports.svh   select logic instance of every testbench
// ============================================================================

    logic        clk;
    logic        rst_n;
    logic        freeze;
    logic [6:0]  code;
    logic [63:0] sel;
    logic [5:0]  ptr;

    henna_select dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .freeze (freeze),
        .code   (code),
        .sel    (sel),
        .ptr    (ptr)
    );

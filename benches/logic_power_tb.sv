// ============================================================================
// logic_power_tb.sv   activity of the synthesised logic from a code file
// ============================================================================

`timescale 1ns/1ps

module logic_power_tb;

    localparam real PERIOD_NS    = 1.0e3 / 5.12;
    localparam int  RESET_CYCLES = 2;

    `include "henna_select_ports.svh"

    initial begin
        clk    = 1'b0;
        rst_n  = 1'b0;
        freeze = 1'b0;
        code   = '0;
    end

    always #(PERIOD_NS / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    // Codes and reset move on the falling edge, half a period clear of the
    // rising edge that samples them. The dump covers the coded cycles only,
    // so the average power is that of the sequence. It is not closed with
    // $dumpoff, whose closing x values OpenSTA would count as transitions.
    // Each cycle's outputs are printed for the caller to check.
    string  codes_path, vcd_path;
    integer file, value, count;

    initial begin
        if (!$value$plusargs("codes=%s", codes_path) || !$value$plusargs("vcd=%s", vcd_path))
            $fatal(1, "usage: +codes=FILE +vcd=FILE");
        file = $fopen(codes_path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", codes_path);

        repeat (RESET_CYCLES) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;

        $dumpfile(vcd_path);
        $dumpvars(0, dut);
        count = 0;
        while ($fscanf(file, "%d", value) == 1) begin
            code = value[6:0];
            @(negedge clk);
            $display("cycle %0d code %0d sel %h ptr %0d", count, value, sel, ptr);
            count++;
        end
        $fclose(file);

        if (count == 0)
            $fatal(1, "no codes in %s", codes_path);
        if (^{sel, ptr} === 1'bx)
            $fatal(1, "unknown output after %0d codes", count);
        $display("cycles = %0d", count);
        $finish;
    end

endmodule

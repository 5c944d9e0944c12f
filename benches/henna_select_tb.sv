// ============================================================================
// henna_select_tb.sv   select logic against vectors of the reference rule
// ============================================================================

module henna_select_tb;

    localparam int PERIOD     = 20;
    localparam int SHOW_FIRST = 10;

    `include "henna_select_ports.svh"

    initial begin
        clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    // ------------------------------------------------------------------------
    // Comparison
    // ------------------------------------------------------------------------
    int cycles   = 0;
    int failures = 0;
    bit wrong;

    task automatic compare(input logic [63:0] want_sel, input int want_ptr, input string when);
        if (sel !== want_sel || 32'(ptr) != want_ptr) begin
            wrong = 1'b1;
            if (failures < SHOW_FIRST)
                $display("vector %0d %s: sel %h ptr %0d, expected sel %h ptr %0d",
                         cycles + 1, when, sel, ptr, want_sel, want_ptr);
        end
    endtask

    // ------------------------------------------------------------------------
    // Vectors
    // ------------------------------------------------------------------------
    // Inputs move on the falling edge, half a period clear of the rising edge
    // that samples them, and outputs are compared a quarter period after it.
    // A vector with reset low is also compared a quarter period after reset
    // falls, before any rising edge, so a reset that waited for the clock
    // would be caught.
    string       path;
    int          file, fields;
    int          reset_in, freeze_in, code_in, ptr_in;
    logic [63:0] sel_in;

    initial begin
        rst_n  = 1'b0;
        freeze = 1'b0;
        code   = '0;
        if (!$value$plusargs("vectors=%s", path))
            $fatal(1, "usage: +vectors=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);

        forever begin
            fields = $fscanf(file, "%d %d %d %h %d\n", reset_in, freeze_in, code_in, sel_in, ptr_in);
            if (fields != 5) begin
                if ($feof(file))
                    break;
                $fatal(1, "%s: vector %0d is not five fields", path, cycles + 1);
            end
            if (!(reset_in inside {0, 1}) || !(freeze_in inside {0, 1})
                    || !(code_in inside {[0:127]}) || !(ptr_in inside {[0:63]}))
                $fatal(1, "%s: vector %0d has a value out of range", path, cycles + 1);

            @(negedge clk);
            rst_n  = reset_in[0];
            freeze = freeze_in[0];
            code   = code_in[6:0];
            wrong  = 1'b0;
            if (!rst_n) begin
                #(PERIOD / 4);
                compare('0, '0, "while reset is low");
            end

            @(posedge clk);
            #(PERIOD / 4);
            compare(sel_in, ptr_in, "after the rising edge");

            cycles++;
            if (wrong)
                failures++;
        end
        $fclose(file);

        $display("checked %0d cycles, %0d failures", cycles, failures);
        $finish;
    end

endmodule

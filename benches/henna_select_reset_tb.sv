// ============================================================================
// henna_select_reset_tb.sv   unknown select outputs during and after reset
// ============================================================================

module henna_select_reset_tb;

    localparam int PERIOD       = 20;

    `include "henna_select_ports.svh"

    // ------------------------------------------------------------------------
    // Unknown bits
    // ------------------------------------------------------------------------
    int unknowns = 0;
    int samples  = 0;

    task automatic count_unknowns(input string when);
        int found;
        found = 0;
        foreach (sel[i])
            if (sel[i] !== 1'b0 && sel[i] !== 1'b1)
                found++;
        foreach (ptr[i])
            if (ptr[i] !== 1'b0 && ptr[i] !== 1'b1)
                found++;
        if (found != 0)
            $display("%0t %s: %0d unknown bits, sel %h ptr %b", $time, when, found, sel, ptr);
        unknowns += found;
        samples++;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    // Every input is defined from time 0, with the clock low, so the sample
    // one time unit in shows whether reset alone clears the registers. Each
    // cycle's inputs move on the falling edge, half a period clear of the
    // rising edge, and reset is released in the same way.
    task automatic cycle(input logic reset_in, input logic freeze_in, input logic [6:0] code_in);
        rst_n  = reset_in;
        freeze = freeze_in;
        code   = code_in;
        #1 count_unknowns(rst_n ? "after release, clock low" : "in reset, clock low");
        #(PERIOD / 2 - 1) clk = 1'b1;
        #(PERIOD / 4) count_unknowns(rst_n ? "after release, clock high" : "in reset, clock high");
        #(PERIOD / 4) clk = 1'b0;
    endtask

    initial begin
        clk = 1'b0;

        // in reset
        cycle(1'b0, 1'b1, 7'd37);
        cycle(1'b0, 1'b0, 7'd64);
        cycle(1'b0, 1'b0, 7'd5);

        // released
        cycle(1'b1, 1'b0, 7'd0);
        cycle(1'b1, 1'b0, 7'd5);
        cycle(1'b1, 1'b1, 7'd64);
        cycle(1'b1, 1'b0, 7'd100);
        cycle(1'b1, 1'b1, 7'd33);
        cycle(1'b1, 1'b0, 7'd127);

        $display("sampled %0d times, unknown output bits = %0d", samples, unknowns);
        $finish;
    end

endmodule

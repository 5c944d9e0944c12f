// ============================================================================
// henna_select.sv   DWA element selection, 64 elements
// ============================================================================

module henna_select (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        freeze,
    input  logic [6:0]  code,
    output logic [63:0] sel,
    output logic [5:0]  ptr
);

    // ------------------------------------------------------------------------
    // Clamp and end pointer
    // ------------------------------------------------------------------------
    logic [6:0] level;
    logic [5:0] stop;
    logic       wraps;

    assign level         = (code > 7'd64) ? 7'd64 : code;
    assign {wraps, stop} = {1'b0, ptr} + {1'b0, level[5:0]};

    // ------------------------------------------------------------------------
    // Selection
    // ------------------------------------------------------------------------
    // The thermometer word rotated left by ptr is the circular run of
    // elements from ptr up to, but not including, stop. Two comparisons with
    // each element index give it without a barrel shifter. A run that passes
    // element 64 wraps, and code 64 (stop equal to ptr) selects every element.
    logic [63:0] from_ptr, from_stop, selection;

    always_comb begin
        for (int i = 0; i < 64; i++) begin
            from_ptr[i]  = 6'(i) >= ptr;
            from_stop[i] = 6'(i) >= stop;
        end
    end

    assign selection = level[6] ? '1
                     : wraps    ? from_ptr | ~from_stop
                     :            from_ptr & ~from_stop;

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------
    // Reset is asserted asynchronously. It must be released clear of the
    // rising edge of clk (recovery and removal of the flip-flops), because
    // the logic has no reset synchroniser of its own.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sel <= '0;
            ptr <= '0;
        end else begin
            sel <= selection;
            if (!freeze)
                ptr <= stop;
        end
    end

endmodule

// ============================================================================
// dahlix_clock_gate.sv  latch-based clock gate
// ============================================================================

module dahlix_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

    logic enable_latched;

    always_latch begin
        if (!clk) enable_latched = enable;
    end

    assign gated_clk = clk & enable_latched;

endmodule

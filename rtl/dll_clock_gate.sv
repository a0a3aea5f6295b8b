// ============================================================================
// dll_clock_gate.sv  -  latch-based clock gate of the kit
// ============================================================================

module dll_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS

    sky130_fd_sc_hd__dlclkp_1 gate (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gated_clk)
    );

`else

    // Same behaviour as the kit cell: enable is taken while clk is low and
    // held through the high phase, so the gated clock cannot glitch.
    logic enable_latched;

    always_latch begin
        if (!clk)
            enable_latched = enable;
    end

    assign gated_clk = clk && enable_latched;

`endif

endmodule

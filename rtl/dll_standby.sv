// ============================================================================
// dll_standby.sv  -  standby request and wake window
// ============================================================================

module dll_standby (
    input  logic clk,
    input  logic rst_n,

    input  logic standby,
    input  logic standby_bit,
    input  logic waking,

    output logic request,
    output logic wake_timeout
);

    logic [1:0] wake_cycles;

    // Both sources are synchronous to clk, so the request goes to the
    // sequencer without a synchroniser and a wake is taken on the first edge
    // that sees it low.
    assign request = standby || standby_bit;

    // The sequencer leaves WAKE on the edge that ends its fourth cycle.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            wake_cycles <= 2'd0;
        else if (waking)
            wake_cycles <= wake_cycles + 2'd1;
        else
            wake_cycles <= 2'd0;
    end

    assign wake_timeout = waking && wake_cycles == 2'd3;

endmodule

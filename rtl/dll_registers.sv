// ============================================================================
// dll_registers.sv  -  control and status registers of dll_ctrl
// ============================================================================

module dll_registers (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       reg_sel,
    input  logic       reg_write,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,

    input  logic [3:0] state,
    input  logic [1:0] band,
    input  logic       locked,
    input  logic       cal_fail,
    input  logic       standby_request,

    output logic       standby_bit,
    output logic       restart
);

    // ------------------------------------------------------------------------
    // Address map
    // ------------------------------------------------------------------------

    localparam logic [2:0] ADDR_CONTROL = 3'd0;
    localparam logic [2:0] ADDR_STATUS  = 3'd1;
    localparam logic [2:0] ADDR_STATE   = 3'd2;
    localparam logic [2:0] ADDR_BAND    = 3'd3;

    logic write_control;
    logic read;
    logic register_clk;

    assign write_control = reg_sel && reg_write && reg_addr == ADDR_CONTROL;
    assign read          = reg_sel && !reg_write;

    // ------------------------------------------------------------------------
    // Clock gate
    // ------------------------------------------------------------------------

    // The registers change only on an access and when restart falls
    dll_clock_gate gate (
        .clk       (clk),
        .enable    (reg_sel || restart),
        .gated_clk (register_clk)
    );

    // ------------------------------------------------------------------------
    // Control
    // ------------------------------------------------------------------------

    // restart reads back as 0 and lasts one cycle
    always_ff @(posedge register_clk or negedge rst_n) begin
        if (!rst_n) begin
            standby_bit <= 1'b0;
            restart     <= 1'b0;
        end else begin
            restart <= write_control && reg_wdata[1];
            if (write_control)
                standby_bit <= reg_wdata[0];
        end
    end

    // ------------------------------------------------------------------------
    // Read data
    // ------------------------------------------------------------------------

    always_ff @(posedge register_clk or negedge rst_n) begin
        if (!rst_n) begin
            reg_rdata <= 8'h00;
        end else if (read) begin
            case (reg_addr)
                ADDR_CONTROL: reg_rdata <= {7'd0, standby_bit};
                ADDR_STATUS:  reg_rdata <= {5'd0, standby_request, cal_fail, locked};
                ADDR_STATE:   reg_rdata <= {4'd0, state};
                ADDR_BAND:    reg_rdata <= {6'd0, band};
                default:      reg_rdata <= 8'h00;
            endcase
        end
    end

endmodule

// ============================================================================
// dll_ctrl_cosim.sv  -  dll_ctrl for the ngspice d_cosim bridge
// ============================================================================

`timescale 1ps/1ps

// One vector each way, in the order of the bridge lists in the loop deck.
// The bridge passes SPICE bit k to index k of a vector declared [0:N-1].
module dll_ctrl_cosim (
    input  wire [0:6] inputs,
    output wire [0:9] outputs
);

    wire       clk     = inputs[0];
    wire       rst_n   = inputs[1];
    wire       near    = inputs[2];
    wire       early   = inputs[3];
    wire       miss    = inputs[4];
    wire       vc_high = inputs[5];
    wire       vc_low  = inputs[6];

    wire [1:0] band;
    wire       precharge;
    wire       line_en;
    wire       pfd_clear;
    wire       ramp_start;
    wire       hold;
    wire       monitor_clear;
    wire       locked;
    wire       cal_fail;

    // Standby and the register block stay idle in the loop bench
    dll_ctrl control (
        .clk           (clk),
        .rst_n         (rst_n),
        .standby       (1'b0),
        .reg_sel       (1'b0),
        .reg_write     (1'b0),
        .reg_addr      (3'd0),
        .reg_wdata     (8'd0),
        .reg_rdata     (),
        .band          (band),
        .precharge     (precharge),
        .line_en       (line_en),
        .pfd_clear     (pfd_clear),
        .ramp_start    (ramp_start),
        .hold          (hold),
        .monitor_clear (monitor_clear),
        .near          (near),
        .early         (early),
        .miss          (miss),
        .vc_high       (vc_high),
        .vc_low        (vc_low),
        .locked        (locked),
        .cal_fail      (cal_fail)
    );

    assign outputs = {band[0], band[1], precharge, line_en, pfd_clear, ramp_start,
                      hold, monitor_clear, locked, cal_fail};

    // Event log
    // Written to a file of its own, because the simulator's progress lines
    // would split these in its log. The loop bench parses them: a tag, the
    // time in ps, then name=value pairs.
    integer events;

    initial events = $fopen("logic_events.txt", "w");

    always @(outputs) begin
        $fdisplay(events, "logic_out %0t band=%0d precharge=%b line_en=%b pfd_clear=%b ramp_start=%b hold=%b monitor_clear=%b locked=%b cal_fail=%b",
                  $time, band, precharge, line_en, pfd_clear, ramp_start, hold,
                  monitor_clear, locked, cal_fail);
        $fflush(events);
    end

    always @(rst_n or near or early or miss or vc_high or vc_low) begin
        $fdisplay(events, "logic_in %0t rst_n=%b near=%b early=%b miss=%b vc_high=%b vc_low=%b",
                  $time, rst_n, near, early, miss, vc_high, vc_low);
        $fflush(events);
    end

endmodule

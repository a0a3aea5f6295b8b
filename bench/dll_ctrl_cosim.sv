// ============================================================================
// dll_ctrl_cosim.sv  -  dll_ctrl and the loop bench's clock for d_cosim
// ============================================================================

`timescale 1ps/1ps

// One vector each way, in the order of the bridge lists in the loop deck.
// The bridge passes SPICE bit k to index k of a vector declared [0:N-1].
//
// The bench's input clock and reset come from here too, because ngspice
// runs one Icarus simulation at a time and the period step must wait for
// the logic's lock flag. The clock leaves through a bridge with 40 ps edges
// into the bench's 50 ohm source resistor and kit clock buffer.
module dll_ctrl_cosim (
    input  wire [0:5]  inputs,
    output wire [0:12] outputs
);

    wire       clk     = inputs[0];
    wire       near    = inputs[1];
    wire       early   = inputs[2];
    wire       miss    = inputs[3];
    wire       vc_high = inputs[4];
    wire       vc_low  = inputs[5];

    wire [1:0] band;
    wire       precharge;
    wire       line_en;
    wire       pfd_clear;
    wire       ramp_start;
    wire       hold;
    wire       monitor_clear;
    wire       detector_enable;
    wire       locked;
    wire       cal_fail;

    reg        rst_n = 1'b1;
    reg        clock = 1'b0;
    reg        done  = 1'b0;

    // ------------------------------------------------------------------------
    // Logic
    // ------------------------------------------------------------------------

    // Standby and the register block stay idle in the loop bench
    dll_ctrl control (
        .clk             (clk),
        .rst_n           (rst_n),
        .standby         (1'b0),
        .reg_sel         (1'b0),
        .reg_write       (1'b0),
        .reg_addr        (3'd0),
        .reg_wdata       (8'd0),
        .reg_rdata       (),
        .band            (band),
        .precharge       (precharge),
        .line_en         (line_en),
        .pfd_clear       (pfd_clear),
        .ramp_start      (ramp_start),
        .hold            (hold),
        .monitor_clear   (monitor_clear),
        .detector_enable (detector_enable),
        .near            (near),
        .early           (early),
        .miss            (miss),
        .vc_high         (vc_high),
        .vc_low          (vc_low),
        .locked          (locked),
        .cal_fail        (cal_fail)
    );

    assign outputs = {band[0], band[1], precharge, line_en, pfd_clear, ramp_start,
                      hold, monitor_clear, detector_enable, locked, cal_fail, clock, done};

    // ------------------------------------------------------------------------
    // Bench schedule
    // ------------------------------------------------------------------------

    // Times in ps and counts in input cycles, all given by the loop bench
    integer first_ps;
    integer period_ps;
    integer step_ps;
    integer release_ps;
    integer hold_cycles;
    integer after_cycles;
    integer max_cycles;

    // Opened before any process runs, so no event at time 0 is lost
    integer events  = $fopen("logic_events.txt", "w");
    integer period;
    integer cycles  = 0;
    integer held    = 0;
    integer after   = 0;
    integer failed  = 0;
    reg     stepped = 1'b0;

    initial begin
        if (!$value$plusargs("first_ps=%d", first_ps)
            || !$value$plusargs("period_ps=%d", period_ps)
            || !$value$plusargs("step_ps=%d", step_ps)
            || !$value$plusargs("release_ps=%d", release_ps)
            || !$value$plusargs("hold_cycles=%d", hold_cycles)
            || !$value$plusargs("after_cycles=%d", after_cycles)
            || !$value$plusargs("max_cycles=%d", max_cycles)) begin
            $display("Error: dll_ctrl_cosim needs first_ps, period_ps, step_ps, release_ps, hold_cycles, after_cycles and max_cycles");
            $finish;
        end
        // Reset falls 1 ps in, so that every flop sees its edge
        fork
            #1 rst_n = 1'b0;
            #(release_ps) rst_n = 1'b1;
        join_none
        #(first_ps);
        forever begin
            period = stepped ? period_ps + step_ps : period_ps;
            clock = 1'b1;
            #(period / 2);
            clock = 1'b0;
            #(period - period / 2);
        end
    end

    // The period steps once the lock flag has held for hold_cycles, and the
    // run ends after_cycles later, or at max_cycles, or soon after a failure.
    always @(posedge clock) begin
        cycles = cycles + 1;
        if (!stepped) begin
            held = locked ? held + 1 : 0;
            if (held == hold_cycles) begin
                stepped = 1'b1;
                $fdisplay(events, "bench %0t period=%0d", $time, period_ps + step_ps);
                $fflush(events);
            end
        end else begin
            after = after + 1;
            if (after == after_cycles)
                done = 1'b1;
        end
        if (cal_fail)
            failed = failed + 1;
        if (cycles == max_cycles || failed == 16)
            done = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Event log
    // ------------------------------------------------------------------------

    // Written to a file of its own, because the simulator's progress lines
    // would split these in its log. The loop bench parses them: a tag, the
    // time in ps, then name=value pairs.
    always @(band or precharge or line_en or pfd_clear or ramp_start or hold
             or monitor_clear or detector_enable or locked or cal_fail) begin
        $fdisplay(events, "logic_out %0t band=%0d precharge=%b line_en=%b pfd_clear=%b ramp_start=%b hold=%b monitor_clear=%b detector_enable=%b locked=%b cal_fail=%b",
                  $time, band, precharge, line_en, pfd_clear, ramp_start, hold,
                  monitor_clear, detector_enable, locked, cal_fail);
        $fflush(events);
    end

    always @(rst_n or near or early or miss or vc_high or vc_low) begin
        $fdisplay(events, "logic_in %0t rst_n=%b near=%b early=%b miss=%b vc_high=%b vc_low=%b",
                  $time, rst_n, near, early, miss, vc_high, vc_low);
        $fflush(events);
    end

endmodule

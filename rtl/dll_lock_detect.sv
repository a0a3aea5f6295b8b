// ============================================================================
// dll_lock_detect.sv  -  lock monitor samples, lock and loss of lock
// ============================================================================

module dll_lock_detect (
    input  logic clk,
    input  logic rst_n,

    input  logic miss,
    input  logic observe_next,
    input  logic tracking,
    input  logic holding_lock,

    output logic monitor_clear,
    output logic clean_sample,
    output logic lock_gained,
    output logic lock_lost
);

    logic cleared_before;
    logic dirty_sample;
    logic clean_seen;
    logic miss_seen;

    // ------------------------------------------------------------------------
    // Monitor sample
    // ------------------------------------------------------------------------

    // monitor_clear is the one flop that samples miss. A miss at an edge
    // clears the monitor for the next cycle, which starts a new window, so
    // the cycle after a dirty sample carries no sample of its own.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            monitor_clear  <= 1'b1;
            cleared_before <= 1'b1;
        end else begin
            monitor_clear  <= !observe_next || miss;
            cleared_before <= monitor_clear;
        end
    end

    assign clean_sample = !cleared_before && !monitor_clear;
    assign dirty_sample = !cleared_before && monitor_clear;

    // ------------------------------------------------------------------------
    // Lock and loss of lock
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            clean_seen <= 1'b0;
            miss_seen  <= 1'b0;
        end else begin
            if (!tracking || dirty_sample)
                clean_seen <= 1'b0;
            else if (clean_sample)
                clean_seen <= 1'b1;

            if (!holding_lock || clean_sample)
                miss_seen <= 1'b0;
            else if (dirty_sample)
                miss_seen <= 1'b1;
        end
    end

    assign lock_gained = tracking && clean_sample && clean_seen;
    assign lock_lost   = holding_lock && dirty_sample && miss_seen;

endmodule

// ============================================================================
// dll_ctrl.sv  -  control logic of the DLL, clocked at f_in/8
// ============================================================================

module dll_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       standby,

    input  logic       reg_sel,
    input  logic       reg_write,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,

    output logic [1:0] band,
    output logic       precharge,
    output logic       line_en,
    output logic       pfd_clear,
    output logic       ramp_start,
    output logic       hold,
    output logic       monitor_clear,
    output logic       detector_enable,

    input  logic       near,
    input  logic       early,
    input  logic       miss,
    input  logic       vc_high,
    input  logic       vc_low,

    output logic       locked,
    output logic       cal_fail
);

    logic [1:0] reset_sync;
    logic       reset_n;

    logic       near_sampled;
    logic       early_sampled;
    logic       vc_high_sampled;
    logic       vc_low_sampled;

    logic [3:0] state;
    logic       searching;
    logic       tracking;
    logic       holding_lock;
    logic       observe_next;

    logic       band_reset;
    logic       step_slower;
    logic       search_line_en;
    logic       search_ramp_start;
    logic       search_done;
    logic       search_fail;

    logic       clean_sample;
    logic       lock_gained;
    logic       lock_lost;

    logic       standby_bit;
    logic       standby_request;
    logic       restart;

    // ------------------------------------------------------------------------
    // Reset
    // ------------------------------------------------------------------------

    // Asserted at once, released on the second clock edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // ------------------------------------------------------------------------
    // Flag sampling
    // ------------------------------------------------------------------------

    // One flop a flag and no synchroniser, because each flag is set on a
    // known ref edge and stays for six input cycles or more around the edge
    // that samples it. miss is sampled inside dll_lock_detect.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            near_sampled    <= 1'b0;
            early_sampled   <= 1'b0;
            vc_high_sampled <= 1'b0;
            vc_low_sampled  <= 1'b0;
        end else begin
            near_sampled    <= near;
            early_sampled   <= early;
            vc_high_sampled <= vc_high;
            vc_low_sampled  <= vc_low;
        end
    end

    // ------------------------------------------------------------------------
    // Blocks
    // ------------------------------------------------------------------------

    dll_sequencer sequencer (
        .clk               (clk),
        .rst_n             (reset_n),
        .near              (near_sampled),
        .vc_high           (vc_high_sampled),
        .vc_low            (vc_low_sampled),
        .band              (band),
        .search_done       (search_done),
        .search_fail       (search_fail),
        .search_line_en    (search_line_en),
        .search_ramp_start (search_ramp_start),
        .searching         (searching),
        .band_reset        (band_reset),
        .step_slower       (step_slower),
        .clean_sample      (clean_sample),
        .lock_gained       (lock_gained),
        .lock_lost         (lock_lost),
        .observe_next      (observe_next),
        .tracking          (tracking),
        .holding_lock      (holding_lock),
        .standby_request   (standby_request),
        .restart           (restart),
        .state             (state),
        .precharge         (precharge),
        .pfd_clear         (pfd_clear),
        .line_en           (line_en),
        .ramp_start        (ramp_start),
        .hold              (hold),
        .detector_enable   (detector_enable),
        .locked            (locked),
        .cal_fail          (cal_fail)
    );

    dll_band_search band_search (
        .clk             (clk),
        .rst_n           (reset_n),
        .searching       (searching),
        .early           (early_sampled),
        .band_reset      (band_reset),
        .step_slower     (step_slower),
        .band            (band),
        .line_en_next    (search_line_en),
        .ramp_start_next (search_ramp_start),
        .done            (search_done),
        .fail            (search_fail)
    );

    dll_lock_detect lock_detect (
        .clk           (clk),
        .rst_n         (reset_n),
        .miss          (miss),
        .observe_next  (observe_next),
        .tracking      (tracking),
        .holding_lock  (holding_lock),
        .monitor_clear (monitor_clear),
        .clean_sample  (clean_sample),
        .lock_gained   (lock_gained),
        .lock_lost     (lock_lost)
    );

    // Both sources are synchronous to clk, so the request goes to the
    // sequencer without a synchroniser and a wake is taken on the first edge
    // that sees it low.
    assign standby_request = standby || standby_bit;

    dll_registers registers (
        .clk             (clk),
        .rst_n           (reset_n),
        .reg_sel         (reg_sel),
        .reg_write       (reg_write),
        .reg_addr        (reg_addr),
        .reg_wdata       (reg_wdata),
        .reg_rdata       (reg_rdata),
        .state           (state),
        .band            (band),
        .locked          (locked),
        .cal_fail        (cal_fail),
        .standby_request (standby_request),
        .standby_bit     (standby_bit),
        .restart         (restart)
    );

endmodule

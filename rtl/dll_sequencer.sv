// ============================================================================
// dll_sequencer.sv  -  start-up, tracking, standby and failure states
// ============================================================================

// PRECHARGE_CYCLES covers a precharge of Vc from vbot to vtop at the
// smallest pump current of band 3 and the settling of the bias after a band
// change. The logic bench checks Vc at vtop when every PRECHARGE ends.
//
// The fast-lock detector is enabled for the last DETECTOR_WAKE_CYCLES of
// PRECHARGE, because its current mirror starts from off and must settle
// before the first band test or ramp samples it. It settles within 7.3 ns,
// and two logic cycles are 20 ns at 800 MHz. RESET holds it enabled for the
// same reason, since the first band test opens on the first clock after
// reset.
module dll_sequencer #(
    parameter int PRECHARGE_CYCLES     = 6,
    parameter int DETECTOR_WAKE_CYCLES = 2,
    parameter int RAMP_CYCLES          = 8,
    parameter int TRACK_CYCLES         = 12,
    parameter int WAKE_CYCLES          = 4
) (
    input  logic       clk,
    input  logic       rst_n,

    // Sampled flags
    input  logic       near,
    input  logic       vc_high,
    input  logic       vc_low,

    // Band search
    input  logic [1:0] band,
    input  logic       search_done,
    input  logic       search_fail,
    input  logic       search_line_en,
    input  logic       search_ramp_start,
    output logic       searching,
    output logic       band_reset,
    output logic       step_slower,

    // Lock detection
    input  logic       clean_sample,
    input  logic       lock_gained,
    input  logic       lock_lost,
    output logic       observe_next,
    output logic       tracking,
    output logic       holding_lock,

    // Standby and registers
    input  logic       standby_request,
    input  logic       restart,

    // Controls and status
    output logic [3:0] state,
    output logic       precharge,
    output logic       pfd_clear,
    output logic       line_en,
    output logic       ramp_start,
    output logic       hold,
    output logic       detector_enable,
    output logic       locked,
    output logic       cal_fail
);

    // ------------------------------------------------------------------------
    // States
    // ------------------------------------------------------------------------

    localparam logic [3:0] RESET     = 4'd0;
    localparam logic [3:0] SEARCH    = 4'd1;
    localparam logic [3:0] PRECHARGE = 4'd2;
    localparam logic [3:0] RAMP      = 4'd3;
    localparam logic [3:0] TRACK     = 4'd4;
    localparam logic [3:0] LOCKED    = 4'd5;
    localparam logic [3:0] STANDBY   = 4'd6;
    localparam logic [3:0] WAKE      = 4'd7;
    localparam logic [3:0] FAIL      = 4'd8;

    logic [3:0] state_next;
    logic [3:0] cycles;
    logic [3:0] cycles_next;
    logic       restart_search;
    logic       ramp_again;
    logic       resume_search;
    logic       to_search_next;
    logic       to_search;
    logic       band_exhausted;
    logic       idle;
    logic       sequencer_clk;

    assign searching    = state == SEARCH;
    assign tracking     = state == TRACK;
    assign holding_lock = state == LOCKED;

    // A flag at the end of the band range cannot be met by another band.
    assign band_exhausted = (vc_low && band == 2'd3) || (vc_high && band == 2'd0);

    // ------------------------------------------------------------------------
    // Next state
    // ------------------------------------------------------------------------

    always_comb begin
        state_next     = state;
        restart_search = 1'b0;
        ramp_again     = 1'b0;
        resume_search  = 1'b0;
        step_slower    = 1'b0;

        case (state)
            RESET: state_next = SEARCH;

            SEARCH: begin
                if (search_fail)
                    state_next = FAIL;
                else if (search_done)
                    state_next = RAMP;
            end

            PRECHARGE: begin
                if (cycles == 4'(PRECHARGE_CYCLES - 1))
                    state_next = to_search ? SEARCH : RAMP;
            end

            // vc_low steps to the next slower band and ramps again, which is
            // safe because the bands overlap, so the new band's vtop end is
            // still short of the period. vc_high and a lost lock search the
            // bands again instead, because the period may have left the vtop
            // end of the next faster band or of the current one, and a ramp
            // there only lengthens the line into a harmonic lock.
            RAMP, TRACK, LOCKED: begin
                if (band_exhausted) begin
                    state_next = FAIL;
                end else if (vc_low) begin
                    step_slower = 1'b1;
                    ramp_again  = 1'b1;
                end else if (vc_high) begin
                    resume_search = 1'b1;
                end else if (state == RAMP) begin
                    if (near)
                        state_next = TRACK;
                    else if (cycles == 4'(RAMP_CYCLES - 1))
                        state_next = FAIL;
                end else if (state == TRACK) begin
                    if (lock_gained)
                        state_next = LOCKED;
                    else if (cycles == 4'(TRACK_CYCLES - 1))
                        state_next = FAIL;
                end else if (lock_lost) begin
                    resume_search = 1'b1;
                end else if (standby_request) begin
                    state_next = STANDBY;
                end
            end

            STANDBY: begin
                if (!standby_request)
                    state_next = WAKE;
            end

            WAKE: begin
                if (vc_low || vc_high)
                    resume_search = 1'b1;
                else if (standby_request)
                    state_next = STANDBY;
                else if (clean_sample)
                    state_next = LOCKED;
                else if (cycles == 4'(WAKE_CYCLES - 1))
                    resume_search = 1'b1;
            end

            default: state_next = FAIL;
        endcase

        if (restart && state != RESET)
            restart_search = 1'b1;

        if (ramp_again || resume_search || restart_search) begin
            state_next  = PRECHARGE;
            step_slower = step_slower && !restart_search;
        end
    end

    assign band_reset     = resume_search || restart_search;
    assign to_search_next = band_reset || (state == PRECHARGE && to_search);
    assign observe_next   = state_next == TRACK || state_next == LOCKED || state_next == WAKE;

    // ------------------------------------------------------------------------
    // Clock gate
    // ------------------------------------------------------------------------

    // LOCKED, STANDBY and FAIL hold every control, and the cycle count is
    // cleared on the way out of them, so the clock stops while they last.
    assign idle = state_next == state && (state == LOCKED || state == STANDBY || state == FAIL);

    dll_clock_gate gate (
        .clk       (clk),
        .enable    (!idle),
        .gated_clk (sequencer_clk)
    );

    // ------------------------------------------------------------------------
    // State, cycle count and precharge target
    // ------------------------------------------------------------------------

    always_comb begin
        if (state_next != state || band_reset || ramp_again)
            cycles_next = 4'd0;
        else if (cycles != 4'hf)
            cycles_next = cycles + 4'd1;
        else
            cycles_next = cycles;
    end

    always_ff @(posedge sequencer_clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= RESET;
            cycles    <= 4'd0;
            to_search <= 1'b0;
        end else begin
            state     <= state_next;
            cycles    <= cycles_next;
            to_search <= to_search_next;
        end
    end

    // ------------------------------------------------------------------------
    // Controls
    // ------------------------------------------------------------------------

    // Every control is a flop loaded from the next state, so none can glitch
    // at dll_core, where precharge, hold and the band act without re-timing.
    always_ff @(posedge sequencer_clk or negedge rst_n) begin
        if (!rst_n) begin
            precharge       <= 1'b1;
            pfd_clear       <= 1'b1;
            line_en         <= 1'b0;
            ramp_start      <= 1'b0;
            hold            <= 1'b0;
            locked          <= 1'b0;
            cal_fail        <= 1'b0;
            detector_enable <= 1'b1;
        end else begin
            precharge       <= state_next == SEARCH || state_next == PRECHARGE || state_next == FAIL;
            pfd_clear       <= state_next == SEARCH || state_next == PRECHARGE || state_next == FAIL
                               || state_next == STANDBY;
            hold            <= state_next == STANDBY;
            locked          <= state_next == LOCKED;
            cal_fail        <= state_next == FAIL;
            detector_enable <= state_next == SEARCH || state_next == RAMP
                               || (state_next == PRECHARGE
                                   && cycles_next >= 4'(PRECHARGE_CYCLES - DETECTOR_WAKE_CYCLES));
            case (state_next)
                SEARCH:    line_en <= search_line_en;
                PRECHARGE: line_en <= !to_search_next;
                FAIL:      line_en <= 1'b0;
                default:   line_en <= 1'b1;
            endcase
            case (state_next)
                SEARCH:                               ramp_start <= search_ramp_start;
                RAMP, TRACK, LOCKED, STANDBY, WAKE:   ramp_start <= 1'b1;
                default:                              ramp_start <= 1'b0;
            endcase
        end
    end

endmodule

// ============================================================================
// dll_band_search.sv  -  band register and band tests
// ============================================================================

module dll_band_search (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       searching,
    input  logic       early,
    input  logic       band_reset,
    input  logic       step_slower,

    output logic [1:0] band,
    output logic       line_en_next,
    output logic       ramp_start_next,
    output logic       done,
    output logic       fail
);

    // ------------------------------------------------------------------------
    // Test phases
    // ------------------------------------------------------------------------

    // OPEN   line open, detector armed by ramp_start; early is set on the
    //        second ref edge and sampled at the end of the cycle
    // HOLD   line open, detector reset; the sampled flag decides
    // CLOSE  line empties while the bias settles on the next band
    // FILL   line fills on the chosen band before the ramp
    typedef enum logic [1:0] {
        OPEN  = 2'd0,
        HOLD  = 2'd1,
        CLOSE = 2'd2,
        FILL  = 2'd3
    } phase_t;

    // Kept in two bits, because a one-hot recoding adds two flops
    (* fsm_encoding = "none" *)
    phase_t     phase;
    phase_t     phase_next;
    logic [1:0] band_next;
    logic       active;
    logic       search_clk;

    // ------------------------------------------------------------------------
    // Decision
    // ------------------------------------------------------------------------

    // Band 1 is tested first. A late band 1 tests band 0, whose late result
    // means an input too fast for every band. An early band 1 tests band 2,
    // and an early band 2 tests band 3. The slowest early band is kept.
    always_comb begin
        phase_next = phase;
        band_next  = band;
        done       = 1'b0;
        fail       = 1'b0;

        if (searching) begin
            case (phase)
                OPEN:  phase_next = HOLD;
                CLOSE: phase_next = OPEN;
                FILL:  done       = 1'b1;
                HOLD: begin
                    case (band)
                        2'd1: begin
                            phase_next = CLOSE;
                            band_next  = early ? 2'd2 : 2'd0;
                        end
                        2'd0: begin
                            done = early;
                            fail = !early;
                        end
                        2'd2: begin
                            if (early) begin
                                phase_next = CLOSE;
                                band_next  = 2'd3;
                            end else begin
                                phase_next = FILL;
                                band_next  = 2'd1;
                            end
                        end
                        default: begin
                            phase_next = FILL;
                            band_next  = early ? 2'd3 : 2'd2;
                            done       = early;
                        end
                    endcase
                end
                default: phase_next = OPEN;
            endcase
        end

        if (done || fail || !searching)
            phase_next = OPEN;

        if (band_reset)
            band_next = 2'd1;
        else if (step_slower)
            band_next = band + 2'd1;
    end

    assign line_en_next    = phase_next != CLOSE;
    assign ramp_start_next = phase_next == OPEN;

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    // Outside a search the phase rests at OPEN and the band moves only on a
    // reset or a step, so the clock is stopped otherwise.
    assign active = searching || band_reset || step_slower || phase != OPEN;

    dll_clock_gate gate (
        .clk       (clk),
        .enable    (active),
        .gated_clk (search_clk)
    );

    always_ff @(posedge search_clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= OPEN;
            band  <= 2'd1;
        end else begin
            phase <= phase_next;
            band  <= band_next;
        end
    end

endmodule

// ----------------------------------------------------------------------------
// sequencer.sv  start-up, acquisition and relock sequence
// ----------------------------------------------------------------------------

// An acquisition that has not locked within ACQUIRE_CYCLES ends in
// calibration failure with the timeout flag, because a preset outside the
// fine range or a stale warm start would otherwise leave the loop busy for
// ever. 8192 cycles (164 us) is five times the slowest capture met, a 5.2%
// start at the slow corner's loop gain, which the logic bench locks in
// about 1600 cycles, and 7.6 times the model's slowest capture after a band
// search, 21.6 us at ss_1v71_125c.
module sequencer #(
    parameter int SETTLE_CYCLES  = 6144,
    parameter int RELEASE_CYCLES = 2,
    parameter int ACQUIRE_CYCLES = 8192
) (
    input  logic              clk,
    input  logic              rst_n,

    // requests
    input  logic              cold_start,
    input  logic              warm_start,
    input  logic              stop,
    input  logic [10:0]       fine_preset,

    // band search
    input  logic              search_done,
    input  logic              search_fail,
    output logic              search_start,
    output logic              searching,
    output logic              band_load,

    // loop
    input  logic signed [4:0] error,
    input  logic              error_valid,
    input  logic signed [5:0] slip,
    input  logic [10:0]       fine,
    input  logic              lock_found,
    input  logic              lock_lost,
    output logic              div_hold,
    output logic              loop_closed,
    output logic              acquiring,
    output logic              tracking,
    output logic              filter_run,
    output logic              filter_preset,
    output logic [10:0]       filter_preset_code,

    // status
    output logic              locked,
    output logic              cal_fail,
    output logic              lock_timeout,
    output logic              busy
);

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        SEARCH,
        RELEASE,
        WARM,
        ACQUIRE,
        LOCKED,
        FAILED
    } state_t;

    localparam int TIMER_BITS  = $clog2(ACQUIRE_CYCLES + RELEASE_CYCLES) + 1;
    localparam int SETTLE_BITS = $clog2(SETTLE_CYCLES + 1);

    state_t                 state;
    logic [TIMER_BITS-1:0]  timer;
    logic [SETTLE_BITS-1:0] settle_count;
    logic                   settled;
    logic [10:0] acquire_code;
    logic [10:0] locked_code;
    logic        shift_hold;
    logic        quiet;

    assign quiet = error_valid && slip == 0 && error >= -5'sd2 && error <= 5'sd2;

    // ------------------------------------------------------------------------
    // Settling wait
    // ------------------------------------------------------------------------

    // The wait counts from reset, not from a command, because the bias lines
    // settle from power-up. A search or a warm start issued before its end
    // waits for it, and none waits again until the next reset.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)        settle_count <= '0;
        else if (!settled) settle_count <= settle_count + 1'b1;

    assign settled = settle_count == SETTLE_BITS'(SETTLE_CYCLES);

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state        <= IDLE;
            timer        <= '0;
            acquire_code <= 11'd1024;
            locked_code  <= 11'd1024;
            shift_hold   <= 1'b0;
            cal_fail     <= 1'b0;
            lock_timeout <= 1'b0;
        end else begin
            shift_hold <= 1'b0;

            if (stop) begin
                state <= IDLE;
            end else if (cold_start) begin
                state        <= SETTLE;
                cal_fail     <= 1'b0;
                lock_timeout <= 1'b0;
            end else if (warm_start) begin
                state        <= WARM;
                cal_fail     <= 1'b0;
                lock_timeout <= 1'b0;
            end else
                case (state)
                    SETTLE:
                        if (settled)
                            state <= SEARCH;

                    SEARCH:
                        if (search_done) begin
                            if (search_fail) begin
                                cal_fail <= 1'b1;
                                state    <= FAILED;
                            end else begin
                                acquire_code <= 11'd1024;
                                timer        <= '0;
                                state        <= RELEASE;
                            end
                        end

                    RELEASE: begin
                        timer <= timer + 1'b1;
                        if (timer == TIMER_BITS'(RELEASE_CYCLES - 1)) begin
                            timer <= '0;
                            state <= ACQUIRE;
                        end
                    end

                    WARM:
                        if (settled) begin
                            timer <= '0;
                            state <= ACQUIRE;
                        end

                    ACQUIRE: begin
                        timer <= timer + 1'b1;
                        if (lock_found) begin
                            locked_code <= fine;
                            shift_hold  <= 1'b1;
                            state       <= LOCKED;
                        end else if (timer == TIMER_BITS'(ACQUIRE_CYCLES - 1)) begin
                            cal_fail     <= 1'b1;
                            lock_timeout <= 1'b1;
                            state        <= FAILED;
                        end
                    end

                    // Relock from the last quiet code on the same band,
                    // since after a temperature ramp mid-scale can be far off.
                    LOCKED:
                        if (lock_lost) begin
                            acquire_code <= locked_code;
                            timer        <= '0;
                            state        <= RELEASE;
                        end else if (quiet) begin
                            locked_code <= fine;
                        end

                    default: ;
                endcase
        end

    // ------------------------------------------------------------------------
    // Controls
    // ------------------------------------------------------------------------

    assign search_start = state == SETTLE && settled && !stop && !cold_start && !warm_start;
    assign searching    = state == SETTLE || state == SEARCH;
    assign band_load    = state == SEARCH && search_done && !stop && !cold_start && !warm_start;
    // The divider is held from reset until the search's first count, because
    // its twisted-ring counter keeps a power-up state off its cycle for ever.
    // A warm start restarts it too, since a new N can leave the cycle, and
    // holds it through the rest of the settling wait.
    assign div_hold     = state == IDLE || state == SETTLE || state == WARM || state == RELEASE;
    assign loop_closed  = state == ACQUIRE || state == LOCKED;
    assign acquiring    = state == ACQUIRE;
    assign tracking     = state == LOCKED;

    // The filter skips the cycle of the gear shift, so the fine code cannot
    // step when Kp changes.
    assign filter_run = loop_closed && error_valid && !shift_hold;

    // The fine preset is loaded on the edge that takes the warm start, in
    // step with the band preset, so the bank sees both codes change at once.
    // The filter then holds that code through the wait, so a FINE write
    // meanwhile does not reach the bank.
    always_comb begin
        filter_preset      = 1'b0;
        filter_preset_code = 11'd1024;
        if (warm_start) begin
            filter_preset      = 1'b1;
            filter_preset_code = fine_preset;
        end else
            case (state)
                SETTLE, SEARCH: filter_preset = 1'b1;
                RELEASE: begin
                    filter_preset      = 1'b1;
                    filter_preset_code = acquire_code;
                end
                default: ;
            endcase
    end

    assign locked = state == LOCKED;
    assign busy   = state != IDLE && state != LOCKED && state != FAILED;

endmodule

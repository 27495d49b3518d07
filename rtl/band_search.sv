// ----------------------------------------------------------------------------
// band_search.sv  coarse band search by divider edge count
// ----------------------------------------------------------------------------

module band_search #(
    parameter int WINDOW = 256,
    parameter int GUARD  = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       active,
    input  logic       start,
    input  logic       abort,
    input  logic [3:0] div_edges,
    output logic [5:0] trial,
    output logic       done,
    output logic       fail,
    output logic [5:0] band
);

    typedef enum logic [2:0] {
        IDLE,
        GUARD_WAIT,
        COUNT,
        DECIDE,
        FINISH
    } state_t;

    typedef enum logic [1:0] {
        SUCCESSIVE,
        NEIGHBOUR_LOW,
        NEIGHBOUR_HIGH
    } phase_t;

    state_t     state;
    phase_t     phase;
    logic [2:0] bit_index;
    logic [5:0] result;
    logic [8:0] timer;
    logic [9:0] count;
    logic [9:0] count_low;
    logic [9:0] count_neighbour;
    logic [9:0] miss_low;
    logic [9:0] miss_neighbour;
    logic [9:0] band_step;
    logic       top_end;
    logic       bottom_end;

    function automatic logic [9:0] distance(logic [9:0] a, logic [9:0] b);
        return a > b ? a - b : b - a;
    endfunction

    // Misses and band step
    assign miss_low       = distance(count_low, 10'(WINDOW));
    assign miss_neighbour = distance(count_neighbour, 10'(WINDOW));
    assign band_step      = distance(count_low, count_neighbour);
    assign top_end        = result == 6'd63;
    assign bottom_end     = result == 6'd0 && count_low < 10'(WINDOW);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state           <= IDLE;
            phase           <= SUCCESSIVE;
            bit_index       <= 3'd5;
            result          <= '0;
            trial           <= 6'b100000;
            timer           <= '0;
            count           <= '0;
            count_low       <= '0;
            count_neighbour <= '0;
            done            <= 1'b0;
            fail            <= 1'b0;
            band            <= '0;
        end else if (!active || abort) begin
            state <= IDLE;
            trial <= 6'b100000;
            done  <= 1'b0;
        end else begin
            done <= 1'b0;

            case (state)
                IDLE:
                    if (start) begin
                        phase     <= SUCCESSIVE;
                        bit_index <= 3'd5;
                        result    <= '0;
                        trial     <= 6'b100000;
                        timer     <= '0;
                        fail      <= 1'b0;
                        state     <= GUARD_WAIT;
                    end

                // The count waits for the new band to reach the divider and
                // for the Gray synchronizer to drain edges of the last band.
                GUARD_WAIT: begin
                    timer <= timer + 9'd1;
                    if (timer == 9'(GUARD - 1)) begin
                        timer <= '0;
                        count <= '0;
                        state <= COUNT;
                    end
                end

                COUNT: begin
                    timer <= timer + 9'd1;
                    if (11'(count) + 11'(div_edges) > 11'd1023) count <= 10'd1023;
                    else                                        count <= count + 10'(div_edges);
                    if (timer == 9'(WINDOW - 1))
                        state <= DECIDE;
                end

                DECIDE: begin
                    timer <= '0;
                    state <= GUARD_WAIT;
                    case (phase)
                        // A count above the target is a band that runs fast,
                        // and a higher code is a slower band.
                        SUCCESSIVE: begin
                            if (count > 10'(WINDOW))
                                result <= trial;
                            // Band 62 is the trial at bit 1 of a search
                            // that keeps every bit, and no later phase
                            // measures it, so its count is held here.
                            if (bit_index == 3'd1)
                                count_neighbour <= count;
                            if (bit_index == 3'd0) begin
                                phase <= NEIGHBOUR_LOW;
                                trial <= count > 10'(WINDOW) ? trial : result;
                            end else begin
                                bit_index <= bit_index - 3'd1;
                                trial     <= (count > 10'(WINDOW) ? trial : result)
                                             | (6'd1 << (bit_index - 3'd1));
                            end
                        end

                        NEIGHBOUR_LOW: begin
                            count_low <= count;
                            if (trial == 6'd63) begin
                                state <= FINISH;
                            end else begin
                                phase <= NEIGHBOUR_HIGH;
                                trial <= trial + 6'd1;
                            end
                        end

                        default: begin
                            count_neighbour <= count;
                            state           <= FINISH;
                        end
                    endcase
                end

                // The last trial stays on the bank until the chosen band
                // replaces it, so no other code is seen in between. Only an
                // end band with the target beyond it can fail, and only by
                // more than its own step to the neighbour.
                FINISH: begin
                    if (!top_end && miss_neighbour < miss_low) begin
                        band <= result + 6'd1;
                        fail <= 1'b0;
                    end else begin
                        band <= result;
                        fail <= (top_end || bottom_end) && miss_low > band_step;
                    end
                    done  <= 1'b1;
                    state <= IDLE;
                end

                default:
                    state <= IDLE;
            endcase
        end

endmodule

// ----------------------------------------------------------------------------
// duty_loop.sv  comparator trim and DCA code search
// ----------------------------------------------------------------------------

module duty_loop #(
    parameter int DECISION_CYCLES = 8,
    parameter int TRIM_DECISIONS  = 4096
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       override,
    input  logic [5:0] override_code,
    input  logic       compare,
    output logic       compare_clk,
    output logic       zero,
    output logic [4:0] trim,
    output logic [5:0] dca,
    output logic       tracking
);

    typedef enum logic [1:0] {
        IDLE,
        TRIM_SEARCH,
        DCA_SEARCH,
        TRACK
    } state_t;

    localparam int TICK_BITS     = $clog2(DECISION_CYCLES);
    localparam int DECISION_BITS = $clog2(TRIM_DECISIONS);

    state_t                   state;
    logic [TICK_BITS-1:0]     tick;
    logic [DECISION_BITS-1:0] decisions;
    logic [2:0]               bit_index;
    logic [4:0]               trim_kept;
    logic [5:0]               dca_kept;
    logic [5:0]               dca_loop;
    logic                     dca_found;
    logic                     run;
    logic                     decide;
    logic                     retrim;

    assign run    = enable && !override;
    assign decide = run && tick == TICK_BITS'(DECISION_CYCLES - 1);
    assign retrim = decisions == DECISION_BITS'(TRIM_DECISIONS - 1);

    // ------------------------------------------------------------------------
    // Decision timing
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)   tick <= '0;
        else if (!run) tick <= '0;
        else          tick <= tick + 1'b1;

    // The strobe rises on the reference edge half a cycle before the decision
    // is taken, so the averager has 150 ns after each code change and the
    // latched decision is steady when the logic samples it.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) compare_clk <= 1'b0;
        else        compare_clk <= decide;

    // ------------------------------------------------------------------------
    // Searches and tracking
    // ------------------------------------------------------------------------

    // A decision of 1 means the positive input is above the negative one.
    // A higher trim code lowers the comparator's decision level, and a higher
    // DCA code raises the duty cycle. Both searches therefore keep a trial
    // bit on a decision of 0 and end on the highest code that still decides 0.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state     <= IDLE;
            decisions <= '0;
            bit_index <= 3'd4;
            trim      <= 5'd16;
            trim_kept <= '0;
            dca_loop  <= 6'd32;
            dca_kept  <= '0;
            dca_found <= 1'b0;
        end else if (!run) begin
            state     <= IDLE;
            decisions <= '0;
            trim      <= 5'd16;
            dca_loop  <= 6'd32;
            dca_found <= 1'b0;
        end else
            case (state)
                IDLE: begin
                    state     <= TRIM_SEARCH;
                    bit_index <= 3'd4;
                    trim      <= 5'b10000;
                    trim_kept <= '0;
                end

                TRIM_SEARCH:
                    if (decide) begin
                        decisions <= decisions + 1'b1;
                        if (bit_index == 3'd0) begin
                            trim <= compare ? trim_kept : trim;
                            if (dca_found) begin
                                state <= TRACK;
                            end else begin
                                state     <= DCA_SEARCH;
                                bit_index <= 3'd5;
                                dca_loop  <= 6'b100000;
                                dca_kept  <= '0;
                            end
                        end else begin
                            bit_index <= bit_index - 3'd1;
                            trim_kept <= compare ? trim_kept : trim;
                            trim      <= (compare ? trim_kept : trim) | (5'd1 << (bit_index - 3'd1));
                        end
                    end

                DCA_SEARCH:
                    if (decide) begin
                        decisions <= decisions + 1'b1;
                        if (bit_index == 3'd0) begin
                            dca_loop  <= compare ? dca_kept : dca_loop;
                            dca_found <= 1'b1;
                            state     <= TRACK;
                        end else begin
                            bit_index <= bit_index - 3'd1;
                            dca_kept  <= compare ? dca_kept : dca_loop;
                            dca_loop  <= (compare ? dca_kept : dca_loop) | (6'd1 << (bit_index - 3'd1));
                        end
                    end

                TRACK:
                    if (decide) begin
                        decisions <= decisions + 1'b1;
                        if (retrim) begin
                            state     <= TRIM_SEARCH;
                            bit_index <= 3'd4;
                            trim      <= 5'b10000;
                            trim_kept <= '0;
                        end else if (compare) begin
                            if (dca_loop != 6'd0) dca_loop <= dca_loop - 6'd1;
                        end else begin
                            if (dca_loop != 6'd63) dca_loop <= dca_loop + 6'd1;
                        end
                    end

                default:
                    state <= IDLE;
            endcase

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------

    assign zero     = state == TRIM_SEARCH;
    assign dca      = override ? override_code : dca_loop;
    assign tracking = state == TRACK;

endmodule

// ----------------------------------------------------------------------------
// phase_detect.sv  TDC error and wide-range slip count
// ----------------------------------------------------------------------------

module phase_detect (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              div,
    input  logic [4:0]        code,
    input  logic              loop_closed,
    output logic signed [4:0] error,
    output logic              error_valid,
    output logic signed [5:0] slip,
    output logic [3:0]        div_edges
);

    // ------------------------------------------------------------------------
    // Divider edge count, divider domain
    // ------------------------------------------------------------------------

    logic [3:0] div_count;
    logic [3:0] div_gray;
    logic [3:0] div_next;

    assign div_next = div_count + 4'd1;

    always_ff @(posedge div or negedge rst_n)
        if (!rst_n) begin
            div_count <= '0;
            div_gray  <= '0;
        end else begin
            div_count <= div_next;
            div_gray  <= div_next ^ (div_next >> 1);
        end

    // ------------------------------------------------------------------------
    // Gray crossing into the logic clock
    // ------------------------------------------------------------------------

    logic [3:0] gray_meta;
    logic [3:0] gray_sync;
    logic [3:0] count_sync;
    logic [3:0] count_last;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            gray_meta  <= '0;
            gray_sync  <= '0;
            count_last <= '0;
        end else begin
            gray_meta  <= div_gray;
            gray_sync  <= gray_meta;
            count_last <= count_sync;
        end

    assign count_sync = gray_sync ^ (gray_sync >> 1) ^ (gray_sync >> 2) ^ (gray_sync >> 3);

    assign div_edges = count_sync - count_last;

    // ------------------------------------------------------------------------
    // Loop-closed pipeline
    // ------------------------------------------------------------------------

    // The first divider edge after a release pairs with the second reference
    // edge, and the synchronizer adds two cycles, so the TDC code is trusted
    // two cycles after the loop closes and the slip count three cycles after.
    logic [2:0] closed_pipe;
    logic       count_run;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) closed_pipe <= '0;
        else        closed_pipe <= loop_closed ? {closed_pipe[1:0], 1'b1} : 3'b000;

    assign error_valid = closed_pipe[1];
    assign count_run   = closed_pipe[2];

    // ------------------------------------------------------------------------
    // Slip count, reference edges minus divider edges
    // ------------------------------------------------------------------------

    logic signed [7:0] slip_sum;

    assign slip_sum = 8'(slip) + 8'sd1 - 8'(signed'({1'b0, div_edges}));

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)          slip <= '0;
        else if (!count_run) slip <= '0;
        else if (slip_sum > 8'sd31)
            slip <= 6'sd31;
        else if (slip_sum < -8'sd32)
            slip <= -6'sd32;
        else
            slip <= slip_sum[5:0];

    // ------------------------------------------------------------------------
    // Sign hold after a slip
    // ------------------------------------------------------------------------

    // For 16 taps after the reference falls, the chain still holds ones, so
    // a divider edge just past the clk edge reads late while the slip count
    // calls it early. The two trap the loop at that point. The sign of the
    // last slip is therefore held until an early edge has read code 0, or a
    // late edge has left code 16.
    logic hold_active;
    logic hold_late;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            hold_active <= 1'b0;
            hold_late   <= 1'b0;
        end else if (!count_run) begin
            hold_active <= 1'b0;
        end else if (slip != 0) begin
            hold_active <= 1'b1;
            hold_late   <= slip > 0;
        end else if (hold_late ? code != 5'd16 : code == 5'd0) begin
            hold_active <= 1'b0;
        end

    // ------------------------------------------------------------------------
    // Error
    // ------------------------------------------------------------------------

    always_comb
        if (slip > 0)         error = 5'sd8;
        else if (slip < 0)    error = -5'sd8;
        else if (hold_active) error = hold_late ? 5'sd8 : -5'sd8;
        else                  error = 5'(signed'({1'b0, code}) - 6'sd8);

endmodule

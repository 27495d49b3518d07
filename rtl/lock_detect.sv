// ----------------------------------------------------------------------------
// lock_detect.sv  lock and loss-of-lock qualifiers
// ----------------------------------------------------------------------------

module lock_detect (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              acquiring,
    input  logic              locked,
    input  logic signed [4:0] error,
    input  logic              error_valid,
    input  logic signed [5:0] slip,
    input  logic [10:0]       fine,
    input  logic [5:0]        lock_cycles,
    input  logic              reference_lost,
    output logic              lock_found,
    output logic              lock_lost
);

    localparam int LOSS_ERROR  = 7;
    localparam int LOSS_CYCLES = 4;

    logic [4:0] magnitude;
    logic       small_error;
    logic       large_error;

    assign magnitude   = error < 0 ? 5'(-error) : 5'(error);
    assign small_error = error_valid && slip == 0 && magnitude <= 5'd2;
    assign large_error = error_valid && magnitude >= 5'(LOSS_ERROR);

    // ------------------------------------------------------------------------
    // Quiet run toward lock
    // ------------------------------------------------------------------------

    logic [5:0] quiet_run;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)                       quiet_run <= '0;
        else if (!acquiring || lock_found) quiet_run <= '0;
        else if (small_error)             quiet_run <= quiet_run + 6'd1;
        else                              quiet_run <= '0;

    assign lock_found = acquiring && small_error && quiet_run + 6'd1 >= lock_cycles;

    // ------------------------------------------------------------------------
    // Loss of lock
    // ------------------------------------------------------------------------

    logic [2:0] loud_run;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)                     loud_run <= '0;
        else if (!locked || lock_lost)  loud_run <= '0;
        else if (large_error)           loud_run <= loud_run + 3'd1;
        else                            loud_run <= '0;

    assign lock_lost = locked && (
                           (large_error && loud_run + 3'd1 >= 3'(LOSS_CYCLES))
                        || slip != 0
                        || reference_lost
                        || fine == 11'd0
                        || fine == 11'd2047);

endmodule

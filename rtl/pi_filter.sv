// ----------------------------------------------------------------------------
// pi_filter.sv  two-gear PI filter for the fine code
// ----------------------------------------------------------------------------

module pi_filter (
    input  logic              clk,
    input  logic              rst_n,
    input  logic signed [4:0] error,
    input  logic signed [5:0] slip,
    input  logic              run,
    input  logic              tracking,
    input  logic [2:0]        kp_acquire,
    input  logic [2:0]        ki_acquire,
    input  logic [2:0]        kp_track,
    input  logic [2:0]        ki_track,
    input  logic              preset,
    input  logic [10:0]       preset_code,
    output logic [10:0]       fine,
    output logic [10:0]       fine_next
);

    // Fixed point with 8 fractional bits. Kp is a sum of 1, 1/2 and 1/4
    // (one bit each), and Ki is 2^-(field + 1).
    localparam int                FRACTION = 8;
    localparam logic signed [20:0] TOP     = 21'sd2047 <<< FRACTION;

    // Each step of the slip count moves the integrator by SLIP_CODES. The
    // saturated error alone leaves the capture of a band-search miss almost
    // undamped, and at the slow corner a 4% start did not lock in 8192
    // cycles. With the count's own phase in the integrator every start up to
    // 5.2% locks within about 1600 cycles at each corner's gain, and the term
    // nets to zero once the count has unwound.
    localparam int                SLIP_CODES = 32;

    logic signed [20:0] integrator;
    logic signed [20:0] integrator_next;
    logic signed [20:0] proportional;
    logic signed [20:0] increment;
    logic signed [20:0] sum;
    logic signed [20:0] rounded;
    logic [2:0]         kp;
    logic [2:0]         ki;
    logic signed [5:0]  slip_last;
    logic signed [6:0]  slip_change;
    logic signed [20:0] slip_kick;

    assign kp = tracking ? kp_track : kp_acquire;
    assign ki = tracking ? ki_track : ki_acquire;

    // ------------------------------------------------------------------------
    // Gain products
    // ------------------------------------------------------------------------

    logic signed [20:0] error_wide;

    assign error_wide   = 21'(error);
    assign proportional = (error_wide * signed'({18'd0, kp})) <<< 6;
    assign increment    = (error_wide <<< 7) >>> ki;
    assign slip_change  = 7'(slip) - 7'(slip_last);
    assign slip_kick    = (21'(slip_change) * 21'(SLIP_CODES)) <<< FRACTION;

    // ------------------------------------------------------------------------
    // Integrator clamped to the code range
    // ------------------------------------------------------------------------

    always_comb begin
        integrator_next = integrator + increment + slip_kick;
        if (integrator_next < 0)        integrator_next = '0;
        else if (integrator_next > TOP) integrator_next = TOP;
    end

    assign sum     = integrator_next + proportional;
    assign rounded = (sum + 21'sd128) >>> FRACTION;

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) slip_last <= '0;
        else        slip_last <= slip;

    // The next code leaves the filter as well, so the line decoder loads its
    // decode on the same edge as the code register.
    always_comb
        if (preset)              fine_next = preset_code;
        else if (!run)           fine_next = fine;
        else if (rounded < 0)    fine_next = 11'd0;
        else if (rounded > 2047) fine_next = 11'd2047;
        else                     fine_next = rounded[10:0];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            integrator <= 21'sd1024 <<< FRACTION;
            fine       <= 11'd1024;
        end else begin
            fine <= fine_next;
            if (preset)   integrator <= signed'({10'd0, preset_code}) <<< FRACTION;
            else if (run) integrator <= integrator_next;
        end

endmodule

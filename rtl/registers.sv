// ----------------------------------------------------------------------------
// registers.sv  control and status registers on the host bus
// ----------------------------------------------------------------------------

module registers (
    input  logic        clk,
    input  logic        rst_n,

    // host bus
    input  logic        sel,
    input  logic        write,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    output logic [15:0] rdata,

    // status
    input  logic        locked,
    input  logic        lock_lost,
    input  logic        cal_fail,
    input  logic        busy,
    input  logic [10:0] fine,
    input  logic        band_load,
    input  logic [4:0]  band_found,

    // control
    output logic        cold_start,
    output logic        warm_start,
    output logic        stop,
    output logic        duty_enable,
    output logic [4:0]  divide,
    output logic [2:0]  kp_acquire,
    output logic [2:0]  ki_acquire,
    output logic [2:0]  kp_track,
    output logic [2:0]  ki_track,
    output logic [5:0]  lock_cycles,
    output logic [4:0]  band,
    output logic [10:0] fine_preset,
    output logic        fine_written,
    output logic        loss_sticky
);

    // ------------------------------------------------------------------------
    // Map
    // ------------------------------------------------------------------------

    localparam logic [3:0] CONTROL = 4'd0;
    localparam logic [3:0] DIVIDE  = 4'd1;
    localparam logic [3:0] GAIN    = 4'd2;
    localparam logic [3:0] STATUS  = 4'd3;
    localparam logic [3:0] BAND    = 4'd4;
    localparam logic [3:0] FINE    = 4'd5;

    // Kp 3/2 and Ki 1/16 to acquire, Kp 5/4 and Ki 1/128 to track, 32 cycles.
    // These are twice the first plan's gains, because the transistor loop
    // measured half its gain (114 kHz a code and a 33.6 ps tap at tt).
    localparam logic [15:0] GAIN_RESET = 16'h8D5E;

    logic        enable;
    logic        warm;
    logic [15:0] gain;
    logic        write_control;

    assign write_control = sel && write && addr == CONTROL;

    // ------------------------------------------------------------------------
    // Writes
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            enable       <= 1'b0;
            warm         <= 1'b0;
            duty_enable  <= 1'b0;
            divide       <= 5'd16;
            gain         <= GAIN_RESET;
            band         <= 5'd16;
            fine_preset  <= 11'd1024;
            fine_written <= 1'b0;
            loss_sticky  <= 1'b0;
        end else begin
            fine_written <= 1'b0;

            if (sel && write)
                case (addr)
                    CONTROL: begin
                        enable      <= wdata[0];
                        warm        <= wdata[2];
                        duty_enable <= wdata[3];
                    end
                    DIVIDE:
                        if (wdata >= 16'd12 && wdata <= 16'd16)
                            divide <= wdata[4:0];
                    GAIN:
                        gain <= wdata;
                    STATUS:
                        loss_sticky <= 1'b0;
                    BAND:
                        band <= wdata[4:0];
                    FINE: begin
                        fine_preset  <= wdata[10:0];
                        fine_written <= 1'b1;
                    end
                    default: ;
                endcase

            // A flag raised in the cycle of a clearing write is kept
            if (lock_lost)
                loss_sticky <= 1'b1;

            if (band_load)
                band <= band_found;
        end

    // ------------------------------------------------------------------------
    // Start and stop requests
    // ------------------------------------------------------------------------

    // An enabling write starts the loop, and a later write with start
    // calibration set runs a new band search.
    assign stop       = write_control && !wdata[0];
    assign warm_start = write_control && wdata[0] && wdata[2];
    assign cold_start = write_control && wdata[0] && !wdata[2] && (wdata[1] || !enable);

    assign kp_acquire  = gain[2:0];
    assign ki_acquire  = gain[5:3];
    assign kp_track    = gain[8:6];
    assign ki_track    = gain[11:9];
    assign lock_cycles = {gain[15:12], 2'b00};

    // ------------------------------------------------------------------------
    // Reads
    // ------------------------------------------------------------------------

    always_comb
        case (addr)
            CONTROL: rdata = {12'd0, duty_enable, warm, 1'b0, enable};
            DIVIDE:  rdata = {11'd0, divide};
            GAIN:    rdata = gain;
            STATUS:  rdata = {12'd0, busy, cal_fail, loss_sticky, locked};
            BAND:    rdata = {11'd0, band};
            FINE:    rdata = {5'd0, fine};
            default: rdata = '0;
        endcase

endmodule

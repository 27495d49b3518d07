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
    input  logic        lock_timeout,
    input  logic        busy,
    input  logic [10:0] fine,
    input  logic        band_load,
    input  logic [5:0]  band_found,
    input  logic [5:0]  dca,
    input  logic [4:0]  trim,
    input  logic        duty_tracking,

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
    output logic [5:0]  band,
    output logic [5:0]  band_preset,
    output logic [10:0] fine_preset,
    output logic        dca_override,
    output logic [5:0]  dca_override_code,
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
    localparam logic [3:0] DUTY    = 4'd6;

    // Kp 3/2 and Ki 1/16 to acquire, Kp 1 and Ki 1/64 to track, 32 cycles.
    // The tracking gear is set for the DCO's 1.54e-4 a code and a 33.7 ps
    // tap at tt, which give about 1 MHz over N 12 to 16. Ki is the larger
    // of the two that keep the bandwidth under 1.3 MHz, because it holds
    // down the ring's flicker noise inside the loop.
    localparam logic [15:0] GAIN_RESET = 16'h8B1E;

    logic        enable;
    logic [4:0]  divide_preset;
    logic [15:0] gain;
    logic        write_control;

    assign write_control = sel && write && addr == CONTROL;

    // ------------------------------------------------------------------------
    // Start and stop commands
    // ------------------------------------------------------------------------

    // An enabling write starts the loop, and a later write with start
    // calibration set runs a new band search. Both command bits read as 0,
    // so a read-modify-write of CONTROL starts nothing.
    assign stop       = write_control && !wdata[0];
    assign warm_start = write_control && wdata[0] && wdata[2];
    assign cold_start = write_control && wdata[0] && !wdata[2] && (wdata[1] || !enable);

    // ------------------------------------------------------------------------
    // Writes
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            enable            <= 1'b0;
            duty_enable       <= 1'b0;
            divide_preset     <= 5'd16;
            gain              <= GAIN_RESET;
            band_preset       <= 6'd32;
            fine_preset       <= 11'd1024;
            dca_override      <= 1'b0;
            dca_override_code <= 6'd32;
            loss_sticky       <= 1'b0;
        end else begin
            if (sel && write)
                case (addr)
                    CONTROL: begin
                        enable      <= wdata[0];
                        duty_enable <= wdata[3];
                    end
                    DIVIDE:
                        if (wdata >= 16'd12 && wdata <= 16'd16)
                            divide_preset <= wdata[4:0];
                    GAIN:
                        gain <= wdata;
                    STATUS:
                        loss_sticky <= 1'b0;
                    BAND:
                        band_preset <= wdata[5:0];
                    FINE:
                        fine_preset <= wdata[10:0];
                    DUTY: begin
                        dca_override      <= wdata[15];
                        dca_override_code <= wdata[5:0];
                    end
                    default: ;
                endcase

            // A flag raised in the cycle of a clearing write is kept
            if (lock_lost)
                loss_sticky <= 1'b1;
        end

    // ------------------------------------------------------------------------
    // Presets taken on a command
    // ------------------------------------------------------------------------

    // N and the band reach the divider and the bank only on a command,
    // because a new N or band under a locked loop can leave the fine range.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            divide <= 5'd16;
            band   <= 6'd32;
        end else begin
            if (cold_start || warm_start)
                divide <= divide_preset;

            if (warm_start)
                band <= band_preset;
            else if (band_load)
                band <= band_found;
        end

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
            CONTROL: rdata = {12'd0, duty_enable, 2'b00, enable};
            DIVIDE:  rdata = {3'd0, divide, 3'd0, divide_preset};
            GAIN:    rdata = gain;
            STATUS:  rdata = {11'd0, lock_timeout, busy, cal_fail, loss_sticky, locked};
            BAND:    rdata = {2'd0, band_preset, 2'd0, band};
            FINE:    rdata = {5'd0, fine};
            DUTY:    rdata = {dca_override, duty_tracking, 1'b0, trim, 2'd0, dca};
            default: rdata = '0;
        endcase

endmodule

// ----------------------------------------------------------------------------
// clkgen_ctrl.sv  loop control of the DDR clock generator
// ----------------------------------------------------------------------------

// The settling wait after reset, 6144 cycles (122.9 us), is 8.2 time
// constants of the fine gate line: 161 kohm into about 100 pF with the
// reference diode, 15 us at tt. The 5120 cycles before it were 6.8 of them,
// and left that line 1.06 mV from its final value at ss (failure note 2.22).
// Neither the band search nor a warm start's acquisition sees the ring still
// drifting after power-up.
module clkgen_ctrl #(
    parameter int SETTLE_CYCLES = 6144
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        div,
    input  logic [15:0] q,

    // host bus
    input  logic        sel,
    input  logic        write,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    output logic [15:0] rdata,

    // oscillator and divider
    output logic [5:0]  coarse,
    output logic [5:0]  fine_bits,
    output logic [30:0] fine_units,
    output logic        div_rst,
    output logic [4:0]  divide,

    // duty path
    input  logic        compare,
    output logic        compare_clk,
    output logic        zero,
    output logic [4:0]  trim,
    output logic [5:0]  dca,

    // status
    output logic        locked,
    output logic        loss_of_lock,
    output logic        cal_fail,
    output logic        lock_timeout,
    output logic        busy,
    output logic [4:0]  tdc_code
);

    logic [10:0]       fine;
    logic [10:0]       fine_next;
    logic              cold_start;
    logic              warm_start;
    logic              stop;
    logic [2:0]        kp_acquire;
    logic [2:0]        ki_acquire;
    logic [2:0]        kp_track;
    logic [2:0]        ki_track;
    logic [5:0]        lock_cycles;
    logic [5:0]        band;
    logic [5:0]        band_preset;
    logic [10:0]       fine_preset;
    logic              duty_enable;
    logic              dca_override;
    logic [5:0]        dca_override_code;
    logic              duty_tracking;

    logic signed [4:0] error;
    logic              error_valid;
    logic signed [5:0] slip;
    logic [3:0]        div_edges;

    logic              search_start;
    logic              searching;
    logic              search_done;
    logic              search_fail;
    logic [5:0]        trial;
    logic [5:0]        band_found;
    logic              band_load;

    logic              div_hold;
    logic              loop_closed;
    logic              acquiring;
    logic              tracking;
    logic              filter_run;
    logic              filter_preset;
    logic [10:0]       filter_preset_code;
    logic              lock_found;
    logic              lock_lost;
    logic              in_lock;
    logic              reference_stopped;
    logic              reference_lost;

    // ------------------------------------------------------------------------
    // Blocks
    // ------------------------------------------------------------------------

    registers u_registers (
        .clk               (clk),
        .rst_n             (rst_n),
        .sel               (sel),
        .write             (write),
        .addr              (addr),
        .wdata             (wdata),
        .rdata             (rdata),
        .locked            (locked),
        .lock_lost         (lock_lost),
        .cal_fail          (cal_fail),
        .lock_timeout      (lock_timeout),
        .busy              (busy),
        .fine              (fine),
        .band_load         (band_load),
        .band_found        (band_found),
        .dca               (dca),
        .trim              (trim),
        .duty_tracking     (duty_tracking),
        .cold_start        (cold_start),
        .warm_start        (warm_start),
        .stop              (stop),
        .duty_enable       (duty_enable),
        .divide            (divide),
        .kp_acquire        (kp_acquire),
        .ki_acquire        (ki_acquire),
        .kp_track          (kp_track),
        .ki_track          (ki_track),
        .lock_cycles       (lock_cycles),
        .band              (band),
        .band_preset       (band_preset),
        .fine_preset       (fine_preset),
        .dca_override      (dca_override),
        .dca_override_code (dca_override_code),
        .loss_sticky       (loss_of_lock)
    );

    tdc_decode u_tdc_decode (
        .clk   (clk),
        .rst_n (rst_n),
        .q     (q),
        .code  (tdc_code)
    );

    phase_detect u_phase_detect (
        .clk         (clk),
        .rst_n       (rst_n),
        .div         (div),
        .code        (tdc_code),
        .loop_closed (loop_closed),
        .error       (error),
        .error_valid (error_valid),
        .slip        (slip),
        .div_edges   (div_edges)
    );

    band_search u_band_search (
        .clk       (clk),
        .rst_n     (rst_n),
        .active    (searching),
        .start     (search_start),
        .abort     (cold_start),
        .div_edges (div_edges),
        .trial     (trial),
        .done      (search_done),
        .fail      (search_fail),
        .band      (band_found)
    );

    pi_filter u_pi_filter (
        .clk         (clk),
        .rst_n       (rst_n),
        .error       (error),
        .slip        (slip),
        .run         (filter_run),
        .tracking    (tracking),
        .kp_acquire  (kp_acquire),
        .ki_acquire  (ki_acquire),
        .kp_track    (kp_track),
        .ki_track    (ki_track),
        .preset      (filter_preset),
        .preset_code (filter_preset_code),
        .fine        (fine),
        .fine_next   (fine_next)
    );

    fine_decode u_fine_decode (
        .clk        (clk),
        .rst_n      (rst_n),
        .code_next  (fine_next),
        .fine_bits  (fine_bits),
        .fine_units (fine_units)
    );

    lock_detect u_lock_detect (
        .clk            (clk),
        .rst_n          (rst_n),
        .acquiring      (acquiring),
        .locked         (in_lock),
        .error          (error),
        .error_valid    (error_valid),
        .slip           (slip),
        .fine           (fine),
        .lock_cycles    (lock_cycles),
        .reference_lost (reference_lost),
        .lock_found     (lock_found),
        .lock_lost      (lock_lost)
    );

    reference_watch u_reference_watch (
        .clk     (clk),
        .rst_n   (rst_n),
        .div     (div),
        .stopped (reference_stopped),
        .lost    (reference_lost)
    );

    sequencer #(
        .SETTLE_CYCLES (SETTLE_CYCLES)
    ) u_sequencer (
        .clk                (clk),
        .rst_n              (rst_n),
        .cold_start         (cold_start),
        .warm_start         (warm_start),
        .stop               (stop),
        .fine_preset        (fine_preset),
        .search_done        (search_done),
        .search_fail        (search_fail),
        .search_start       (search_start),
        .searching          (searching),
        .band_load          (band_load),
        .error              (error),
        .error_valid        (error_valid),
        .slip               (slip),
        .fine               (fine),
        .lock_found         (lock_found),
        .lock_lost          (lock_lost),
        .div_hold           (div_hold),
        .loop_closed        (loop_closed),
        .acquiring          (acquiring),
        .tracking           (tracking),
        .filter_run         (filter_run),
        .filter_preset      (filter_preset),
        .filter_preset_code (filter_preset_code),
        .locked             (in_lock),
        .cal_fail           (cal_fail),
        .lock_timeout       (lock_timeout),
        .busy               (busy)
    );

    duty_loop u_duty_loop (
        .clk           (clk),
        .rst_n         (rst_n),
        .enable        (duty_enable),
        .override      (dca_override),
        .override_code (dca_override_code),
        .compare       (compare),
        .compare_clk   (compare_clk),
        .zero          (zero),
        .trim          (trim),
        .dca           (dca),
        .tracking      (duty_tracking)
    );

    // ------------------------------------------------------------------------
    // Lock flag
    // ------------------------------------------------------------------------

    // The sequencer stands still while the reference is stopped, so the
    // divider-domain stop flag clears locked without waiting for a clk edge.
    assign locked = in_lock && !reference_stopped;

    // ------------------------------------------------------------------------
    // Oscillator codes and divider reset
    // ------------------------------------------------------------------------

    // The band preset and the end of a search are loaded straight into the
    // bank, so neither a trial code nor the old band is seen in between.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)          coarse <= 6'd32;
        else if (warm_start) coarse <= band_preset;
        else if (band_load)  coarse <= band_found;
        else if (searching)  coarse <= trial;
        else                 coarse <= band;

    // The divider is released on the falling edge of clk, which is the
    // reference rising edge, so that its first edge lands near the next one.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) div_rst <= 1'b1;
        else        div_rst <= div_hold;

endmodule

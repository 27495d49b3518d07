// ----------------------------------------------------------------------------
// logic_tb.sv  self-checking loop bench around the plant model
// ----------------------------------------------------------------------------

`timescale 1ns/1fs

module logic_tb #(
    parameter int SETTLE_CYCLES = 6144
);

    localparam logic [3:0] CONTROL = 4'd0;
    localparam logic [3:0] DIVIDE  = 4'd1;
    localparam logic [3:0] GAIN    = 4'd2;
    localparam logic [3:0] STATUS  = 4'd3;
    localparam logic [3:0] BAND    = 4'd4;
    localparam logic [3:0] FINE    = 4'd5;
    localparam logic [3:0] DUTY    = 4'd6;

    localparam logic [15:0] COLD_START  = 16'h0003;
    localparam logic [15:0] WARM_START  = 16'h0005;
    localparam logic [15:0] ENABLE      = 16'h0001;
    localparam logic [15:0] DUTY_ENABLE = 16'h0008;
    localparam logic [15:0] GAIN_RESET  = 16'h8B1E;

    // band 0 at mid code, and the capacitance of band 63 over band 0
    localparam real TOP_MHZ = 1000.0;
    localparam real RATIO   = 3.45;

    // A 4% capture needs about 4,000 cycles, because the loop must unwind
    // the whole slip count before the TDC takes over.
    localparam int LOCK_LIMIT     = 40000;
    localparam int WARM_LIMIT     = 125;
    localparam int HOLD_CYCLES    = 1000;
    localparam int FINE_TOLERANCE = 6;

    logic        ref_clk;
    logic        clk;
    logic        div;
    logic [15:0] q;
    logic        rst_n;
    logic        sel;
    logic        write;
    logic [3:0]  addr;
    logic [15:0] wdata;
    logic [15:0] rdata;
    logic [5:0]  coarse;
    logic [5:0]  fine_bits;
    logic [30:0] fine_units;
    logic [10:0] fine;
    logic        div_rst;
    logic [4:0]  divide;
    logic        locked;
    logic        loss_of_lock;
    logic        cal_fail;
    logic        lock_timeout;
    logic        busy;
    logic [4:0]  tdc_code;
    logic        compare;
    logic        compare_clk;
    logic        zero;
    logic [4:0]  trim;
    logic [5:0]  dca;

    // Before a warm start the ring runs at the presets, as after an earlier
    // lock on that band, and the logic's codes take over on the warm start.
    logic        ring_preset;
    logic [5:0]  preset_band;
    logic [10:0] preset_fine;
    logic [5:0]  ring_coarse;
    logic [5:0]  ring_bits;
    logic [30:0] ring_units;
    logic [10:0] ring_fine;

    // Bench decode of a code into unit lines
    function automatic logic [30:0] units_of(int code);
        logic [30:0] units;
        for (int k = 0; k < 31; k++)
            units[k] = code / 64 > k;
        return units;
    endfunction

    function automatic int code_of(logic [5:0] bits, logic [30:0] units);
        return int'(bits) + 64 * $countones(units);
    endfunction

    assign fine        = 11'(code_of(fine_bits, fine_units));
    assign ring_coarse = ring_preset ? preset_band      : coarse;
    assign ring_bits   = ring_preset ? preset_fine[5:0] : fine_bits;
    assign ring_units  = ring_preset ? units_of(int'(preset_fine)) : fine_units;
    assign ring_fine   = 11'(code_of(ring_bits, ring_units));

    always @(posedge clk)
        if (sel && write && addr == CONTROL)
            ring_preset <= 1'b0;

    plant u_plant (
        .ref_clk     (ref_clk),
        .clk         (clk),
        .div         (div),
        .q           (q),
        .coarse      (ring_coarse),
        .fine_bits   (ring_bits),
        .fine_units  (ring_units),
        .div_rst     (div_rst),
        .divide      (divide),
        .compare_clk (compare_clk),
        .zero        (zero),
        .trim        (trim),
        .dca         (dca),
        .compare     (compare)
    );

    clkgen_ctrl #(
        .SETTLE_CYCLES (SETTLE_CYCLES)
    ) dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .div          (div),
        .q            (q),
        .sel          (sel),
        .write        (write),
        .addr         (addr),
        .wdata        (wdata),
        .rdata        (rdata),
        .coarse       (coarse),
        .fine_bits    (fine_bits),
        .fine_units   (fine_units),
        .div_rst      (div_rst),
        .divide       (divide),
        .compare      (compare),
        .compare_clk  (compare_clk),
        .zero         (zero),
        .trim         (trim),
        .dca          (dca),
        .locked       (locked),
        .loss_of_lock (loss_of_lock),
        .cal_fail     (cal_fail),
        .lock_timeout (lock_timeout),
        .busy         (busy),
        .tdc_code     (tdc_code)
    );

    // A second decoder is driven by the bench alone, code by code.
    logic        decode_rst_n;
    logic [10:0] decode_code;
    logic [5:0]  decode_bits;
    logic [30:0] decode_units;
    logic [36:0] decode_last;
    int          decode_toggles;

    fine_decode u_fine_decode (
        .clk        (clk),
        .rst_n      (decode_rst_n),
        .code_next  (decode_code),
        .fine_bits  (decode_bits),
        .fine_units (decode_units)
    );

    // Every transition of every line, so a pulse would count twice
    always @(decode_bits or decode_units) begin
        decode_toggles = decode_toggles + $countones({decode_units, decode_bits} ^ decode_last);
        decode_last    = {decode_units, decode_bits};
    end

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------

    int          failures;
    string       failed_checks;
    int          case_checks;
    int          case_failures;

    int          coarse_changes;
    logic [5:0]  coarse_last;
    int          fine_step;
    int          fine_move;
    logic [10:0] fine_last;
    bit          fine_watch;
    bit          search_seen;
    int          slip_peak;
    bit          shift_pending;
    bit          shift_seen;
    bit          shift_kept;
    logic [10:0] shift_fine;
    logic [20:0] shift_integrator;
    logic        locked_last;
    int          line_mismatches;
    int          reset_age;

    // A stop flag raised while the plant's reference runs is a false one.
    bit          watch_armed;
    int          watched_edges;
    int          false_stops;
    int          quiet_peak;
    int          divider_edges;
    int          clock_edges;

    always @(posedge clk) begin
        #0.002;
        if (ring_coarse != coarse_last) coarse_changes++;
        coarse_last = ring_coarse;
        fine_move = int'(ring_fine) - int'(fine_last);
        if (fine_move < 0) fine_move = -fine_move;
        if (fine_watch && fine_move > fine_step) fine_step = fine_move;
        fine_last = ring_fine;
        if (dut.searching) search_seen = 1'b1;
        if (int'(dut.slip) > slip_peak)  slip_peak = int'(dut.slip);
        if (-int'(dut.slip) > slip_peak) slip_peak = -int'(dut.slip);

        // The filter must hold both the code and the integrator across the
        // cycle in which the gear changes.
        if (shift_pending) begin
            shift_seen    = 1'b1;
            shift_kept    = fine == shift_fine && dut.u_pi_filter.integrator == shift_integrator;
            shift_pending = 1'b0;
        end
        if (locked && !locked_last) begin
            shift_pending    = 1'b1;
            shift_fine       = fine;
            shift_integrator = dut.u_pi_filter.integrator;
        end
        locked_last = locked;

        // The lines must add up to the code that FINE reads back.
        if (fine != dut.u_registers.fine) line_mismatches++;

        if (!rst_n) reset_age = 0;
        else        reset_age++;
    end

    always @(posedge clk) clock_edges++;

    always @(posedge div) begin
        #0.001;
        divider_edges++;
        if (watch_armed && rst_n) begin
            watched_edges++;
            if (dut.reference_stopped) false_stops++;
            if (int'(dut.u_reference_watch.quiet_edges) > quiet_peak)
                quiet_peak = int'(dut.u_reference_watch.quiet_edges);
        end
    end

    // Lines of this case read by the plant or the monitor that were wrong
    task automatic clear_lines();
        line_mismatches   = 0;
        u_plant.bad_lines = 0;
    endtask

    function automatic bit lines_ok();
        return line_mismatches == 0 && u_plant.bad_lines == 0;
    endfunction

    task automatic clear_monitors();
        @(negedge clk);
        coarse_changes = 0;
        coarse_last    = ring_coarse;
        fine_step      = 0;
        fine_last      = ring_fine;
        fine_watch     = 1'b0;
        search_seen    = 1'b0;
        slip_peak      = 0;
        shift_pending  = 1'b0;
        shift_seen     = 1'b0;
        shift_kept     = 1'b0;
        clear_lines();
    endtask

    // ------------------------------------------------------------------------
    // Bus and sequencing helpers
    // ------------------------------------------------------------------------

    task automatic write_reg(logic [3:0] where, logic [15:0] value);
        @(negedge clk);
        sel   = 1'b1;
        write = 1'b1;
        addr  = where;
        wdata = value;
        @(negedge clk);
        sel   = 1'b0;
        write = 1'b0;
    endtask

    task automatic read_reg(logic [3:0] where, output logic [15:0] value);
        @(negedge clk);
        addr = where;
        #0.001;
        value = rdata;
    endtask

    task automatic reset_dut();
        ring_preset = 1'b0;
        rst_n       = 1'b0;
        sel         = 1'b0;
        write       = 1'b0;
        addr        = '0;
        wdata       = '0;
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
    endtask

    // Ring at these codes until the next CONTROL write
    task automatic hold_ring(int band, int code);
        @(negedge clk);
        preset_band = 6'(band);
        preset_fine = 11'(code);
        ring_preset = 1'b1;
    endtask

    task automatic set_plant(real top_mhz, real drift, real ratio = RATIO);
        u_plant.top_mhz = top_mhz;
        u_plant.drift   = drift;
        u_plant.ratio   = ratio;
    endtask

    // Next divider edge placed this many taps past the lock point
    task automatic align_divider(int taps);
        @(negedge clk);
        u_plant.align_ns = (8.5 + real'(taps)) * u_plant.tau_ns;
        @(negedge clk);
    endtask

    // Warm start at N 16 on the N 16 band, the ring held at the preset until
    // the command, with the divider's next edge placed taps past lock when
    // taps is not negative
    task automatic warm_start_n16(int code, int taps = -1);
        hold_ring(band_16, code);
        write_reg(DIVIDE, 16'd16);
        write_reg(BAND, 16'(band_16));
        write_reg(FINE, 16'(code));
        if (taps >= 0) align_divider(taps);
        write_reg(CONTROL, WARM_START);
    endtask

    task automatic wait_lock(int limit, output int cycles);
        cycles = 0;
        while (!locked && !cal_fail && cycles < limit) begin
            @(posedge clk);
            cycles++;
        end
    endtask

    // A warm start issued in the settling wait must keep the loop open, the
    // divider held and busy set until the wait has ended.
    task automatic wait_warm(output int waited, output bit held_open);
        waited    = 0;
        held_open = 1'b1;
        while (!dut.u_sequencer.settled) begin
            @(posedge clk);
            #0.002;
            waited++;
            if (dut.loop_closed || !div_rst || !busy) held_open = 1'b0;
        end
    endtask

    task automatic wait_loss(int limit, output int cycles);
        cycles = 0;
        while (!loss_of_lock && cycles < limit) begin
            @(posedge clk);
            cycles++;
        end
    endtask

    task automatic hold_check(int cycles, output bit held);
        held = 1'b1;
        repeat (cycles) begin
            @(posedge clk);
            if (!locked) held = 1'b0;
        end
    endtask

    // ------------------------------------------------------------------------
    // Checks and reports
    // ------------------------------------------------------------------------

    task automatic begin_case();
        case_checks   = 0;
        case_failures = 0;
        failed_checks = "";
    endtask

    task automatic check(bit ok, string name);
        case_checks++;
        if (!ok) begin
            case_failures++;
            failures++;
            failed_checks = {failed_checks, " ", name};
        end
    endtask

    task automatic end_case(string name, string detail);
        if (case_failures == 0)
            $display("case %-20s pass  %0d checks  %s", name, case_checks, detail);
        else
            $display("case %-20s FAIL  %0d of %0d checks failed (%s)  %s",
                     name, case_failures, case_checks, failed_checks.substr(1, failed_checks.len() - 1),
                     detail);
    endtask

    // ------------------------------------------------------------------------
    // Expected results from the plant
    // ------------------------------------------------------------------------

    function automatic real band_mhz(int band);
        return 1.0e3 * u_plant.band_ghz(band);
    endfunction

    function automatic int nearest_band(real target_mhz);
        int  best = 0;
        real miss;
        real best_miss = 1.0e9;
        for (int band = 0; band < 64; band++) begin
            miss = band_mhz(band) > target_mhz ? band_mhz(band) - target_mhz : target_mhz - band_mhz(band);
            if (miss < best_miss) begin
                best_miss = miss;
                best      = band;
            end
        end
        return best;
    endfunction

    function automatic int lock_code(int band, real target_mhz);
        return 1024 + int'($rtoi((target_mhz / band_mhz(band) - 1.0) / u_plant.alpha + 0.5));
    endfunction

    function automatic bit near(int value, int expected, int tolerance);
        return value >= expected - tolerance && value <= expected + tolerance;
    endfunction

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    int band_16;
    int fine_16;
    int band_12;
    int fine_12;

    task automatic cold_start_case(string name, int n);
        int          cycles;
        int          band;
        int          code;
        bit          held;
        real         target_mhz;
        logic [15:0] status;
        logic [15:0] readback;

        begin_case();
        set_plant(TOP_MHZ, 0.0);
        reset_dut();
        target_mhz = 50.0 * real'(n);
        band       = nearest_band(target_mhz);
        code       = lock_code(band, target_mhz);

        clear_monitors();
        write_reg(DIVIDE, 16'(n));
        write_reg(CONTROL, COLD_START);
        wait_lock(LOCK_LIMIT, cycles);

        check(locked, "locked");
        check(!cal_fail, "no_cal_fail");
        check(int'(coarse) == band, "band");
        check(near(int'(fine), code, FINE_TOLERANCE), "fine_code");
        check(search_seen, "band_search_ran");
        check(shift_pending || shift_seen, "gear_shift_seen");
        hold_check(HOLD_CYCLES, held);
        check(held, "lock_held");
        check(!loss_of_lock, "no_loss_flag");
        read_reg(STATUS, status);
        check(status[0] && !status[1] && !status[2] && !status[3], "status");
        read_reg(FINE, readback);
        check(lines_ok() && readback == 16'(fine), "lines_sum_to_fine");

        if (n == 16) begin
            band_16 = int'(coarse);
            fine_16 = int'(fine);
        end else if (n == 12) begin
            band_12 = int'(coarse);
            fine_12 = int'(fine);
        end
        end_case(name, $sformatf("N %0d  lock after %0d cycles  band %0d (expected %0d)  fine %0d (expected %0d)",
                                 n, cycles, coarse, band, fine, code));
    endtask

    task automatic gear_shift_case();
        begin_case();
        check(shift_seen, "shift_observed");
        check(shift_kept, "fine_and_integrator_kept");
        if (shift_seen)
            end_case("gear_shift", $sformatf("fine %0d held across the shift of the N 12 lock", shift_fine));
        else
            end_case("gear_shift", "no gear shift seen in the N 12 cold start");
    endtask

    // Started as the transistor loop is, from the locked codes with the
    // divider 7 taps late, and locked inside its 125-cycle run once the
    // settling wait has ended.
    task automatic warm_start_case();
        int cycles;
        int waited;
        bit held;
        bit held_open;

        begin_case();
        set_plant(TOP_MHZ, 0.0);
        reset_dut();
        hold_ring(band_16, fine_16);
        write_reg(DIVIDE, 16'd16);
        write_reg(BAND, 16'(band_16));
        write_reg(FINE, 16'(fine_16));
        clear_monitors();
        align_divider(7);
        write_reg(CONTROL, WARM_START);
        check(!ring_preset && coarse == 6'(band_16) && fine == 11'(fine_16), "handover_at_presets");
        wait_warm(waited, held_open);
        check(held_open && waited > 0, "held_in_wait");
        check(coarse_changes == 0 && fine == 11'(fine_16), "presets_kept_in_wait");
        wait_lock(WARM_LIMIT, cycles);

        check(locked, "locked");
        check(!search_seen, "no_band_search");
        check(coarse_changes == 0 && int'(coarse) == band_16, "band_kept");
        check(near(int'(fine), fine_16, FINE_TOLERANCE), "fine_code");
        hold_check(HOLD_CYCLES, held);
        check(held, "lock_held");
        check(lines_ok(), "lines_sum_to_fine");
        end_case("warm_start", $sformatf("waited %0d cycles, then lock after %0d cycles from 7 taps late  band %0d  fine %0d",
                                         waited, cycles, coarse, fine));
    endtask

    // A 4% error is 200 fine steps at the plant's alpha.
    task automatic capture_case(string name, int offset);
        int cycles;
        int waited;
        bit held;
        bit held_open;

        begin_case();
        set_plant(TOP_MHZ, 0.0);
        reset_dut();
        hold_ring(band_16, fine_16 + offset);
        write_reg(DIVIDE, 16'd16);
        write_reg(BAND, 16'(band_16));
        write_reg(FINE, 16'(fine_16 + offset));
        clear_monitors();
        write_reg(CONTROL, WARM_START);
        wait_warm(waited, held_open);
        check(held_open, "held_in_wait");
        wait_lock(LOCK_LIMIT, cycles);

        check(locked, "locked");
        check(coarse_changes == 0 && int'(coarse) == band_16, "band_kept");
        check(near(int'(fine), fine_16, FINE_TOLERANCE), "fine_code");
        check(slip_peak < 31, "slip_unsaturated");
        hold_check(HOLD_CYCLES, held);
        check(held, "lock_held");
        check(lines_ok(), "lines_sum_to_fine");
        end_case(name, $sformatf("start %0d steps off  lock after %0d cycles  peak slip %0d  fine %0d",
                                 offset, cycles, slip_peak, fine));
    endtask

    // Drift of +3% over 200 cycles, faster than the tracking gear follows
    task automatic relock_case();
        int cycles;
        int loss_cycles;
        int code;
        int waited;
        bit held;
        bit held_open;

        begin_case();
        set_plant(TOP_MHZ, 0.0);
        reset_dut();
        warm_start_n16(fine_16, 0);
        wait_warm(waited, held_open);
        wait_lock(WARM_LIMIT, cycles);
        check(held_open && locked, "locked_before");
        hold_check(200, held);
        clear_monitors();

        loss_cycles = 0;
        for (int step = 1; step <= 200; step++) begin
            @(posedge clk);
            u_plant.drift = 0.03 * real'(step) / 200.0;
            if (!loss_of_lock) loss_cycles++;
        end
        while (!loss_of_lock && loss_cycles < 2000) begin
            @(posedge clk);
            loss_cycles++;
        end
        check(loss_of_lock, "loss_flagged");

        code = lock_code(band_16, 800.0);
        wait_lock(LOCK_LIMIT, cycles);
        check(locked, "relocked");
        check(!search_seen, "no_band_search");
        check(coarse_changes == 0 && int'(coarse) == band_16, "band_kept");
        check(near(int'(fine), code, FINE_TOLERANCE), "fine_code");
        hold_check(HOLD_CYCLES, held);
        check(held, "lock_held");
        check(lines_ok(), "lines_sum_to_fine");
        check(loss_of_lock, "flag_sticky");
        write_reg(STATUS, 16'd0);
        check(!loss_of_lock, "flag_cleared");
        end_case("relock_drift", $sformatf("loss after %0d cycles  relock after %0d  fine %0d (expected %0d)",
                                           loss_cycles, cycles, fine, code));
    endtask

    // Band 0 is 500 MHz and counts 160 against 154 for band 1, so the
    // target lies 96 counts beyond the end band against a step of 6. The
    // search must end on the fastest band with the fine code at mid-scale
    // and the divider running.
    task automatic cal_fail_case();
        int          cycles;
        logic [15:0] status;

        begin_case();
        set_plant(500.0, 0.0);
        reset_dut();
        write_reg(DIVIDE, 16'd16);
        write_reg(CONTROL, COLD_START);
        wait_lock(LOCK_LIMIT, cycles);
        repeat (300) @(posedge clk);

        check(cal_fail, "cal_fail");
        check(!locked, "not_locked");
        check(!busy, "not_busy");
        check(coarse == 6'd0, "end_band");
        check(fine == 11'd1024, "fine_mid_scale");
        check(!div_rst, "divider_running");
        check(!dut.searching, "search_ended");
        read_reg(STATUS, status);
        check(status[2] && !status[0] && !status[3], "status");

        // a new request clears the flag and searches again
        write_reg(CONTROL, COLD_START);
        check(!cal_fail && busy, "retry_clears_flag");
        end_case("cal_fail", $sformatf("ends after %0d cycles on band %0d, fine %0d", cycles, coarse, fine));
    endtask

    // ------------------------------------------------------------------------
    // Calibration failure rule
    // ------------------------------------------------------------------------

    // Band 0 frequency that puts `band` at `count` window counts at N = n
    function automatic real top_for(int n, int band, real count, real ratio = RATIO);
        return 50.0 * real'(n) * count / 256.0 * (1.0 + (ratio - 1.0) * real'(band) / 63.0);
    endfunction

    // A search that must end on `band` (or on `other`, where the count phase
    // decides between two bands) and fail only when `fails` is set.
    task automatic band_rule_case(string name, int n, real top_mhz, real ratio, int band, int other, bit fails);
        int          cycles;
        int          code;
        bit          held;
        real         target_mhz;
        string       outcome;
        logic [15:0] status;

        begin_case();
        set_plant(top_mhz, 0.0, ratio);
        reset_dut();
        target_mhz = 50.0 * real'(n);
        write_reg(DIVIDE, 16'(n));
        write_reg(CONTROL, COLD_START);
        wait_lock(LOCK_LIMIT, cycles);
        code = lock_code(int'(coarse), target_mhz);

        check(int'(coarse) == band || int'(coarse) == other, "band");
        if (fails) begin
            repeat (300) @(posedge clk);
            check(cal_fail, "cal_fail");
            check(!locked && !busy, "stopped");
            check(fine == 11'd1024, "fine_mid_scale");
            read_reg(STATUS, status);
            check(status[2] && !status[0] && !status[3], "status");
        end else begin
            check(!cal_fail, "no_cal_fail");
            check(locked, "locked");
            check(near(int'(fine), code, FINE_TOLERANCE), "fine_code");
            hold_check(HOLD_CYCLES, held);
            check(held, "lock_held");
        end
        outcome = cal_fail ? "failed" : locked ? "locked" : "no lock";
        end_case(name, $sformatf("N %0d  band %0d counts %0d, neighbour %0d  %s after %0d cycles  fine %0d (expected %0d)",
                                 n, coarse, dut.u_band_search.count_low, dut.u_band_search.count_neighbour,
                                 outcome, cycles, fine, fails ? 1024 : code));
        set_plant(TOP_MHZ, 0.0);
    endtask

    task automatic divide_case();
        logic [15:0] value;
        logic [15:0] low;
        logic [15:0] high;
        logic [15:0] wide;
        logic [15:0] taken;

        begin_case();
        set_plant(TOP_MHZ, 0.0);
        reset_dut();
        write_reg(DIVIDE, 16'd14);
        read_reg(DIVIDE, value);
        check(value[4:0] == 5'd14, "accepts_14");
        check(value[12:8] == 5'd16 && divide == 5'd16, "preset_only");
        write_reg(DIVIDE, 16'd11);
        read_reg(DIVIDE, low);
        check(low[4:0] == 5'd14, "refuses_11");
        write_reg(DIVIDE, 16'd17);
        read_reg(DIVIDE, high);
        check(high[4:0] == 5'd14, "refuses_17");
        write_reg(DIVIDE, 16'h010C);
        read_reg(DIVIDE, wide);
        check(wide[4:0] == 5'd14, "refuses_268");
        write_reg(CONTROL, COLD_START);
        read_reg(DIVIDE, taken);
        check(taken[12:8] == 5'd14 && divide == 5'd14, "taken_on_command");
        write_reg(CONTROL, 16'd0);
        end_case("divide_refused", $sformatf("reads %0d, %0d after 11, %0d after 17, %0d after 268, N %0d after the command",
                                             value[4:0], low[4:0], high[4:0], wide[4:0], taken[12:8]));
    endtask

    // ------------------------------------------------------------------------
    // Register fields
    // ------------------------------------------------------------------------

    task automatic control_case();
        logic [15:0] value;
        logic [15:0] after_cold;
        logic [15:0] after_warm;

        begin_case();
        set_plant(TOP_MHZ, 0.0);
        reset_dut();
        read_reg(CONTROL, value);
        check(value == 16'd0, "reset_value");
        write_reg(CONTROL, ENABLE | DUTY_ENABLE);
        read_reg(CONTROL, value);
        check(value == (ENABLE | DUTY_ENABLE), "enable_and_duty");
        write_reg(CONTROL, COLD_START);
        read_reg(CONTROL, after_cold);
        check(after_cold == ENABLE, "start_reads_0");
        check(busy, "cold_start_ran");
        write_reg(CONTROL, WARM_START | DUTY_ENABLE);
        read_reg(CONTROL, after_warm);
        check(after_warm == (ENABLE | DUTY_ENABLE), "warm_reads_0");
        write_reg(CONTROL, 16'd0);
        read_reg(CONTROL, value);
        check(value == 16'd0 && !busy, "stop");
        end_case("reg_control", $sformatf("reads %04h after a cold start, %04h after a warm start",
                                          after_cold, after_warm));
    endtask

    task automatic gain_case();
        logic [15:0] value;
        logic [15:0] written;

        begin_case();
        set_plant(TOP_MHZ, 0.0);
        reset_dut();
        read_reg(GAIN, value);
        check(value == GAIN_RESET, "reset_value");
        written = 16'h5A93;
        write_reg(GAIN, written);
        read_reg(GAIN, value);
        check(value == written, "read_back");
        check(dut.kp_acquire == 3'd3 && dut.ki_acquire == 3'd2 && dut.kp_track == 3'd2
              && dut.ki_track == 3'd5 && dut.lock_cycles == 6'd20, "fields");
        write_reg(GAIN, ~written);
        read_reg(GAIN, value);
        check(value == ~written, "read_back_inverse");
        end_case("reg_gain", $sformatf("reset %04h, reads %04h after %04h", GAIN_RESET, value, ~written));
    endtask

    task automatic status_case();
        int          cycles;
        int          waited;
        bit          held_open;
        logic [15:0] idle;
        logic [15:0] waiting;
        logic [15:0] locked_status;
        logic [15:0] lost;
        logic [15:0] cleared;

        begin_case();
        set_plant(TOP_MHZ, 0.0);
        reset_dut();
        read_reg(STATUS, idle);
        check(idle == 16'd0, "reset_value");
        hold_ring(band_16, fine_16);
        write_reg(BAND, 16'(band_16));
        write_reg(FINE, 16'(fine_16));
        align_divider(0);
        write_reg(CONTROL, WARM_START);
        read_reg(STATUS, waiting);
        check(waiting == 16'h0008, "busy_in_wait");
        wait_warm(waited, held_open);
        wait_lock(WARM_LIMIT, cycles);
        read_reg(STATUS, locked_status);
        check(locked_status == 16'h0001, "locked");

        // A 5% jump is out of the tracking range at once
        u_plant.drift = 0.05;
        wait_loss(200, cycles);
        read_reg(STATUS, lost);
        check(lost[1] && !lost[0] && lost[3], "loss_and_busy");
        write_reg(STATUS, 16'd0);
        read_reg(STATUS, cleared);
        check(!cleared[1], "cleared_on_write");
        end_case("reg_status", $sformatf("reads %04h idle, %04h in the wait, %04h locked, %04h after a loss, %04h after the write",
                                         idle, waiting, locked_status, lost, cleared));
    endtask

    task automatic band_fine_case();
        logic [15:0] band_value;
        logic [15:0] fine_value;
        logic [15:0] band_after;
        logic [15:0] fine_after;
        logic [15:0] fine_waiting;

        begin_case();
        set_plant(TOP_MHZ, 0.0);
        reset_dut();
        hold_ring(band_16, fine_16);
        write_reg(BAND, 16'hFFED);
        write_reg(FINE, 16'd1500);
        read_reg(BAND, band_value);
        read_reg(FINE, fine_value);
        check(band_value[13:8] == 6'd45, "band_preset_read");
        check(band_value[15:14] == 2'd0 && band_value[7:6] == 2'd0, "band_spare_bits");
        check(band_value[5:0] == 6'd32 && coarse == 6'd32, "band_held_until_command");
        check(fine_value == 16'd1024 && fine == 11'd1024, "fine_held_until_command");

        // The preset codes are read in the warm-start cycle, before the
        // loop first moves the fine code.
        write_reg(BAND, 16'(band_16));
        write_reg(FINE, 16'(fine_16));
        write_reg(CONTROL, WARM_START);
        addr = BAND;
        #0.001;
        band_after = rdata;
        addr = FINE;
        #0.001;
        fine_after = rdata;
        check(band_after[5:0] == 6'(band_16) && coarse == 6'(band_16), "band_on_command");
        check(fine_after == 16'(fine_16) && fine == 11'(fine_16), "fine_on_command");

        // Presets written during the settling wait stay off the bank.
        write_reg(BAND, 16'd45);
        write_reg(FINE, 16'd1500);
        repeat (20) @(posedge clk);
        read_reg(FINE, fine_waiting);
        check(busy && fine_waiting == 16'(fine_16) && fine == 11'(fine_16) && coarse == 6'(band_16),
              "presets_off_bank_in_wait");
        end_case("reg_band_fine", $sformatf("before the command %04h and %0d, after it %04h and %0d, %0d in the wait after a write of 1500",
                                            band_value, fine_value, band_after, fine_after, fine_waiting));
    endtask

    task automatic duty_register_case();
        logic [15:0] value;
        logic [15:0] forced;
        logic [15:0] released;

        begin_case();
        set_plant(TOP_MHZ, 0.0);
        reset_dut();
        read_reg(DUTY, value);
        check(value == 16'h1020, "reset_value");
        write_reg(DUTY, 16'h8000 | 16'd45);
        read_reg(DUTY, forced);
        check(forced == (16'h8000 | 16'h1000 | 16'd45) && dca == 6'd45, "override");
        write_reg(CONTROL, DUTY_ENABLE);
        repeat (40) @(posedge clk);
        check(dca == 6'd45 && !zero, "override_holds_loop");
        write_reg(DUTY, 16'd0);
        repeat (2) @(posedge clk);
        check(zero && dca == 6'd32, "loop_after_release");
        read_reg(DUTY, released);
        check(!released[15] && released[5:0] == 6'd32, "read_after_release");
        end_case("reg_duty", $sformatf("reset %04h, %04h overridden, %04h released", value, forced, released));
    endtask

    // ------------------------------------------------------------------------
    // Review findings
    // ------------------------------------------------------------------------

    // Start calibration with N 12 written this many cycles into a search at
    // N 16. The new search must run at N 12 and end on its band.
    task automatic restart_case(int delays [3]);
        int    cycles;
        int    band;
        bit    restarted;
        bit    all_locked;
        string detail;

        begin_case();
        band       = nearest_band(600.0);
        all_locked = 1'b1;
        detail     = "";
        foreach (delays[k]) begin
            set_plant(TOP_MHZ, 0.0);
            reset_dut();
            write_reg(DIVIDE, 16'd16);
            write_reg(CONTROL, COLD_START);
            while (!dut.search_start) @(posedge clk);
            repeat (delays[k] - 1) @(posedge clk);
            write_reg(DIVIDE, 16'd12);
            write_reg(CONTROL, COLD_START);
            restarted = 1'b0;
            cycles    = 0;
            while (!restarted && cycles < dut.SETTLE_CYCLES + 200) begin
                @(posedge clk);
                cycles++;
                if (dut.search_start) restarted = 1'b1;
            end
            check(restarted, $sformatf("new_search_%0d", delays[k]));
            check(divide == 5'd12, $sformatf("n12_%0d", delays[k]));
            wait_lock(LOCK_LIMIT, cycles);
            check(locked && !cal_fail, $sformatf("locked_%0d", delays[k]));
            check(int'(coarse) == band, $sformatf("band_%0d", delays[k]));
            detail = {detail, $sformatf("  at %0d band %0d", delays[k], coarse)};
        end
        end_case("fl7_restart", $sformatf("expected band %0d%s", band, detail));
    endtask

    // Locked by a warm start, the host reads CONTROL and writes it back with
    // duty enable set.
    // A restart would reload the preset, RMW_OFFSET steps from the lock.
    localparam int RMW_OFFSET = 40;

    task automatic control_rmw_case();
        int          cycles;
        int          waited;
        bit          held;
        bit          held_open;
        logic [15:0] value;
        logic [10:0] code;

        begin_case();
        set_plant(TOP_MHZ, 0.0);
        reset_dut();
        hold_ring(band_16, fine_16 + RMW_OFFSET);
        write_reg(BAND, 16'(band_16));
        write_reg(FINE, 16'(fine_16 + RMW_OFFSET));
        write_reg(CONTROL, WARM_START);
        wait_warm(waited, held_open);
        wait_lock(LOCK_LIMIT, cycles);
        hold_check(100, held);
        check(locked, "locked_before");

        clear_monitors();
        fine_watch = 1'b1;
        read_reg(CONTROL, value);
        check(value == ENABLE, "reads_enable_only");
        code = fine;
        write_reg(CONTROL, value | DUTY_ENABLE);
        check(!busy && !dut.searching, "no_restart");
        hold_check(HOLD_CYCLES, held);
        check(held, "lock_held");
        check(!loss_of_lock, "no_loss_flag");
        check(coarse_changes == 0, "band_kept");
        check(near(int'(fine), int'(code), FINE_TOLERANCE) && fine_step < 4, "fine_kept");
        read_reg(CONTROL, value);
        check(value == (ENABLE | DUTY_ENABLE), "duty_enabled");
        end_case("fl8_control_rmw", $sformatf("CONTROL reads %04h after the write, largest fine step %0d, preset %0d steps away",
                                              value, fine_step, RMW_OFFSET));
    endtask

    // Locked at N 16, the host writes presets for N 12 and then warm-starts
    // on them.
    task automatic presets_in_lock_case();
        int          cycles;
        int          waited;
        bit          held;
        bit          held_open;
        bit          kept;
        logic [15:0] value;

        begin_case();
        set_plant(TOP_MHZ, 0.0);
        reset_dut();
        warm_start_n16(fine_16, 0);
        wait_warm(waited, held_open);
        wait_lock(WARM_LIMIT, cycles);
        hold_check(100, held);
        check(locked, "locked_before");

        clear_monitors();
        write_reg(BAND, 16'd48);
        write_reg(DIVIDE, 16'd12);
        write_reg(BAND, 16'(band_12));
        write_reg(FINE, 16'(fine_12));
        kept = 1'b1;
        repeat (HOLD_CYCLES) begin
            @(posedge clk);
            #0.002;
            if (int'(coarse) != band_16 || divide != 5'd16 || !locked) kept = 1'b0;
        end
        check(kept, "band_and_n_kept");
        check(coarse_changes == 0, "no_band_change");
        check(!loss_of_lock, "no_loss_flag");
        read_reg(BAND, value);
        check(int'(value[5:0]) == band_16 && int'(value[13:8]) == band_12, "band_reads");

        write_reg(CONTROL, WARM_START);
        check(int'(coarse) == band_12 && divide == 5'd12 && int'(fine) == fine_12, "presets_on_command");
        wait_lock(LOCK_LIMIT, cycles);
        check(locked && int'(coarse) == band_12, "locked_at_n12");
        end_case("fl9_presets_in_lock", $sformatf("band %0d and N 16 held, then band %0d at N 12 locked after %0d cycles",
                                                  band_16, coarse, cycles));
    endtask

    // The coarse code is sampled every cycle from the last trial of a search
    // until the loop closes. Only the last trial and the chosen band may be
    // seen, in that order.
    task automatic search_end_case();
        int         cycles;
        int         stray;
        int         switches;
        logic [5:0] last_trial;
        logic [5:0] chosen;
        logic [5:0] seen;

        begin_case();
        set_plant(TOP_MHZ, 0.0);
        reset_dut();
        write_reg(DIVIDE, 16'd16);
        write_reg(CONTROL, COLD_START);
        while (int'(dut.u_band_search.state) != 4) @(posedge clk);
        #0.002;
        last_trial = coarse;
        chosen     = 6'(nearest_band(800.0));
        stray      = 0;
        switches   = 0;
        seen       = last_trial;
        while (!dut.loop_closed) begin
            @(posedge clk);
            #0.002;
            if (coarse != last_trial && coarse != chosen) stray++;
            if (coarse != seen) switches++;
            seen = coarse;
        end
        repeat (50) begin
            @(posedge clk);
            #0.002;
            if (coarse != chosen) stray++;
        end
        check(stray == 0, "no_stray_code");
        check(switches <= 1, "one_step");
        end_case("fl10_search_end", $sformatf("last trial %0d, chosen %0d, %0d stray cycles, %0d switches",
                                              last_trial, chosen, stray, switches));
    endtask

    // ------------------------------------------------------------------------
    // Duty loop
    // ------------------------------------------------------------------------

    function automatic int trim_expected();
        int best = 0;
        for (int code = 0; code < 32; code++)
            if (!u_plant.decision(1'b1, code, 32)) best = code;
        return best;
    endfunction

    function automatic int dca_expected(int trim_code);
        int best = 0;
        for (int code = 0; code < 64; code++)
            if (!u_plant.decision(1'b0, trim_code, code)) best = code;
        return best;
    endfunction

    // From the end of the DCA search, over one trim search and 300 or more
    // decisions after it, the DCA code must stay within one step of the
    // threshold code and hold while the trim is searched again.
    task automatic duty_case(string name, real vos_mv);
        int  decisions;
        int  trims;
        int  trim_code;
        int  code;
        int  low;
        int  high;
        int  retrim_moves;
        int  strobes;
        bit  zero_last;
        int  dca_at_zero;

        begin_case();
        set_plant(TOP_MHZ, 0.0);
        u_plant.vos_mv = vos_mv;
        reset_dut();
        trim_code = trim_expected();
        code      = dca_expected(trim_code);

        write_reg(CONTROL, DUTY_ENABLE);
        decisions = 0;
        while (!dut.duty_tracking && decisions < 100) begin
            @(posedge clk);
            #0.002;
            if (compare_clk) decisions++;
        end
        check(dut.duty_tracking, "tracking");
        check(decisions == 11, "eleven_search_decisions");
        check(int'(trim) == trim_code, "trim_code");
        check(int'(dca) == code || int'(dca) == code + 1, "dca_code");

        low          = int'(dca);
        high         = int'(dca);
        trims        = 0;
        retrim_moves = 0;
        zero_last    = 1'b0;
        dca_at_zero  = int'(dca);
        strobes      = 0;
        while (strobes < 4400) begin
            @(posedge clk);
            #0.002;
            if (compare_clk) strobes++;
            if (int'(dca) < low)  low  = int'(dca);
            if (int'(dca) > high) high = int'(dca);
            if (zero && !zero_last) begin
                trims++;
                dca_at_zero = int'(dca);
            end
            if (zero && int'(dca) != dca_at_zero) retrim_moves++;
            zero_last = zero;
        end
        check(high - low <= 1 && low >= code && high <= code + 1, "no_drift");
        check(trims == 1, "trim_searched_again");
        check(retrim_moves == 0, "dca_held_in_trim");
        check(int'(trim) == trim_code, "trim_kept");
        write_reg(CONTROL, 16'd0);
        end_case(name, $sformatf("offset %0.0f mV  trim %0d (expected %0d)  dca %0d to %0d (threshold %0d)  duty %0.2f%%  %0d decisions",
                                 vos_mv, trim, trim_code, low, high, code, u_plant.duty_at(int'(dca)), strobes));
    endtask

    // ------------------------------------------------------------------------
    // Reset during a search
    // ------------------------------------------------------------------------

    task automatic reset_search_case();
        int          cycles;
        int          search_age;
        logic [15:0] value;

        begin_case();
        set_plant(TOP_MHZ, 0.0);
        reset_dut();
        write_reg(DIVIDE, 16'd12);
        write_reg(CONTROL, COLD_START);
        while (!dut.search_start) @(posedge clk);
        repeat (700) @(posedge clk);
        check(dut.searching, "in_search");

        @(negedge clk);
        rst_n = 1'b0;
        #1;
        check(coarse == 6'd32 && fine == 11'd1024 && divide == 5'd16, "codes_in_reset");
        check(!busy && !locked && !cal_fail && !lock_timeout && !loss_of_lock, "flags_in_reset");
        check(div_rst, "divider_held_in_reset");
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (300) @(posedge clk);
        #0.002;
        check(!dut.searching && !busy && coarse == 6'd32 && fine == 11'd1024, "idle_after_release");
        check(div_rst, "divider_held_when_idle");
        read_reg(DIVIDE, value);
        check(value == 16'h1010, "divide_reset");
        read_reg(CONTROL, value);
        check(value == 16'd0, "control_reset");

        write_reg(CONTROL, COLD_START);
        while (!dut.search_start) @(posedge clk);
        #0.002;
        search_age = reset_age;
        check(search_age == SETTLE_CYCLES, "wait_after_reset");
        wait_lock(LOCK_LIMIT, cycles);
        check(locked && int'(coarse) == nearest_band(800.0), "locks_after_reset");
        end_case("reset_in_search", $sformatf("idle after the reset, search %0d cycles after it, locked on band %0d %0d cycles later",
                                              search_age, coarse, cycles));
    endtask

    // ------------------------------------------------------------------------
    // Start-up from divider states off the counter's cycle
    // ------------------------------------------------------------------------

    // A state joins the cycle through the reset state if, after 256 clocks,
    // it has reached one of that cycle's n states.
    function automatic bit joins_cycle(logic [7:0] state, int n);
        logic [7:0] walk;
        logic [7:0] ring;
        logic [4:0] ratio;
        ratio = 5'(n);
        walk  = state;
        ring  = u_plant.DIVIDER_RESET;
        for (int k = 0; k < 256; k++) begin
            walk = u_plant.divider_next(walk, ratio);
            ring = u_plant.divider_next(ring, ratio);
        end
        for (int k = 0; k < n; k++) begin
            if (walk == ring) return 1'b1;
            ring = u_plant.divider_next(ring, ratio);
        end
        return 1'b0;
    endfunction

    // Every power-up state off the cycle must calibrate and lock, because the
    // logic holds the divider in reset until the band search counts it.
    task automatic cold_stray_case(string name, int n);
        int  cycles;
        int  band;
        int  code;
        int  states;
        int  good;
        int  slowest;
        real target_mhz;

        begin_case();
        set_plant(TOP_MHZ, 0.0);
        target_mhz = 50.0 * real'(n);
        band       = nearest_band(target_mhz);
        code       = lock_code(band, target_mhz);
        states     = 0;
        good       = 0;
        slowest    = 0;
        for (int state = 0; state < 256; state++) begin
            if (joins_cycle(8'(state), n)) continue;
            states++;
            @(negedge clk);
            u_plant.power_up_divider(8'(state));
            reset_dut();
            write_reg(DIVIDE, 16'(n));
            write_reg(CONTROL, COLD_START);
            wait_lock(LOCK_LIMIT, cycles);
            if (locked && !cal_fail && int'(coarse) == band && near(int'(fine), code, FINE_TOLERANCE))
                good++;
            if (cycles > slowest) slowest = cycles;
        end
        check(states == (n == 16 ? 240 : 208), "states_off_cycle");
        check(good == states, "all_locked");
        end_case(name, $sformatf("N %0d  %0d of %0d power-up states off the cycle locked on band %0d, slowest after %0d cycles",
                                 n, good, states, band, slowest));
    endtask

    // A warm start restarts the divider, so a stray state is cleared there too.
    task automatic warm_stray_case();
        int cycles;
        int waited;
        bit held;
        bit held_open;

        begin_case();
        set_plant(TOP_MHZ, 0.0);
        @(negedge clk);
        u_plant.power_up_divider(8'h00);
        reset_dut();
        warm_start_n16(fine_16);
        wait_warm(waited, held_open);
        check(held_open, "held_in_wait");
        wait_lock(WARM_LIMIT, cycles);
        check(locked, "locked");
        hold_check(HOLD_CYCLES, held);
        check(held, "lock_held");
        end_case("warm_stray_state", $sformatf("power-up state 00 at N 16, lock after %0d cycles  fine %0d",
                                               cycles, fine));
    endtask

    // Band 63 at N 16 runs far below 800 MHz at any fine code, so the warm
    // start cannot lock and must end in the timeout within the bound.
    task automatic warm_timeout_case();
        int          cycles;
        int          waited;
        bit          held_open;
        int          flagged;
        int          bound;
        logic [15:0] status;

        begin_case();
        set_plant(TOP_MHZ, 0.0);
        reset_dut();
        bound = dut.u_sequencer.ACQUIRE_CYCLES;
        hold_ring(63, 1024);
        write_reg(DIVIDE, 16'd16);
        write_reg(BAND, 16'd63);
        write_reg(FINE, 16'd1024);
        write_reg(CONTROL, WARM_START);
        wait_warm(waited, held_open);
        check(held_open && !cal_fail, "held_in_wait");
        wait_lock(2 * bound, flagged);

        check(cal_fail && lock_timeout, "timeout_flagged");
        check(!locked && !busy, "idle_after_timeout");
        check(flagged >= bound && flagged <= bound + 4, "within_bound");
        read_reg(STATUS, status);
        check(status == 16'h0014, "status");

        // a cold start clears both flags and calibrates
        write_reg(CONTROL, COLD_START);
        check(!cal_fail && !lock_timeout && busy, "retry_clears_flags");
        wait_lock(LOCK_LIMIT, cycles);
        check(locked && int'(coarse) == band_16, "locks_after_retry");
        end_case("warm_timeout", $sformatf("bound %0d cycles, flagged after %0d, status %04h, then locked on band %0d",
                                           bound, flagged, status, coarse));
    endtask

    // A relock that cannot succeed ends in the timeout as well.
    task automatic relock_timeout_case();
        int cycles;
        int waited;
        int bound;
        bit held_open;

        begin_case();
        set_plant(TOP_MHZ, 0.0);
        reset_dut();
        bound = dut.u_sequencer.ACQUIRE_CYCLES;
        warm_start_n16(fine_16, 0);
        wait_warm(waited, held_open);
        wait_lock(WARM_LIMIT, cycles);
        check(locked, "locked_before");

        // 40% fast is beyond the fine range of the band
        u_plant.drift = 0.40;
        wait_loss(200, cycles);
        check(loss_of_lock, "loss_flagged");
        wait_lock(2 * bound, cycles);
        check(cal_fail && lock_timeout && !busy && !locked, "timeout_flagged");
        check(cycles >= bound && cycles <= bound + 8, "within_bound");
        end_case("relock_timeout", $sformatf("bound %0d cycles, flagged %0d cycles after the loss", bound, cycles));
    endtask

    // Starts 0 to 5.2% off at the loop gains of the three corners (alpha and
    // tau from the model bench), which must all lock within the bound.
    task automatic capture_sweep_case(string name, real alpha, real tau);
        int cycles;
        int code;
        int starts;
        int good;
        int slowest;
        int waited;
        bit held_open;
        bit lines_right;

        begin_case();
        starts  = 0;
        good    = 0;
        slowest = 0;
        lines_right = 1'b1;
        for (int percent_tenths = -52; percent_tenths <= 52; percent_tenths += 4) begin
            set_plant(TOP_MHZ, 0.0);
            u_plant.alpha  = alpha;
            u_plant.tau_ns = tau;
            reset_dut();
            clear_lines();
            code = lock_code(band_16, 800.0) + int'($rtoi(real'(percent_tenths) * 1.0e-3 / alpha));
            warm_start_n16(code);
            wait_warm(waited, held_open);
            wait_lock(dut.u_sequencer.ACQUIRE_CYCLES + 4, cycles);
            starts++;
            if (locked && held_open) good++;
            if (cycles > slowest) slowest = cycles;
            if (!lines_ok()) lines_right = 1'b0;
        end
        u_plant.alpha  = 2.0e-4;
        u_plant.tau_ns = 0.030;
        check(good == starts, "all_locked");
        check(lines_right, "lines_sum_to_fine");
        end_case(name, $sformatf("alpha %.3g  tau %.1f ps  %0d of %0d starts within 5.2%% locked, slowest after %0d cycles",
                                 alpha, tau * 1.0e3, good, starts, slowest));
    endtask

    // ------------------------------------------------------------------------
    // Fine decoder
    // ------------------------------------------------------------------------

    function automatic logic [36:0] lines_of(int code);
        return {units_of(code), 6'(code % 64)};
    endfunction

    task automatic load_decoder(int code);
        @(negedge clk);
        decode_code = 11'(code);
        @(posedge clk);
        #0.002;
    endtask

    // Every code from 0 to 2047, and the lines held in reset
    task automatic decoder_codes_case();
        int wrong;
        bit reset_right;

        begin_case();
        @(negedge clk);
        decode_rst_n = 1'b0;
        #1;
        reset_right = {decode_units, decode_bits} == lines_of(1024);
        @(negedge clk);
        decode_rst_n = 1'b1;

        wrong = 0;
        for (int code = 0; code < 2048; code++) begin
            load_decoder(code);
            if ({decode_units, decode_bits} != lines_of(code)
                || code_of(decode_bits, decode_units) != code)
                wrong++;
        end
        check(reset_right, "code_1024_in_reset");
        check(wrong == 0, "all_codes");
        end_case("decoder_codes", $sformatf("%0d of 2048 codes with wrong lines, reset lines %s",
                                            wrong, reset_right ? "at 1024" : "wrong"));
    endtask

    // A step of one code, up and down, from every code must switch exactly
    // the lines whose decoded values differ, each once.
    task automatic decoder_steps_case();
        int          steps;
        int          wrong;
        int          most;
        int          most_at;
        int          expected;
        logic [36:0] previous;

        begin_case();
        steps   = 0;
        wrong   = 0;
        most    = 0;
        most_at = 0;
        for (int code = 0; code < 2047; code++) begin
            load_decoder(code);
            for (int step = 0; step < 2; step++) begin
                previous         = {decode_units, decode_bits};
                decode_toggles = 0;
                load_decoder(step == 0 ? code + 1 : code);
                expected = $countones(lines_of(code) ^ lines_of(code + 1));
                if (({decode_units, decode_bits} ^ previous) != (lines_of(code) ^ lines_of(code + 1))
                    || decode_toggles != expected)
                    wrong++;
                if (expected > most) begin
                    most    = expected;
                    most_at = code;
                end
                steps++;
            end
        end
        check(steps == 4094, "steps_run");
        check(wrong == 0, "only_changed_lines");
        end_case("decoder_steps", $sformatf("%0d of %0d one-code steps switch other lines, at most %0d lines (first at %0d to %0d)",
                                            wrong, steps, most, most_at, most_at + 1));
    endtask

    // ------------------------------------------------------------------------
    // Settling wait
    // ------------------------------------------------------------------------

    // The wait counts from reset whatever the first command is, and runs
    // only once until the next reset.
    task automatic settle_once_case();
        int cycles;
        int first_age;
        int warm_close;
        int cold_start_delay;
        int second_age;

        begin_case();
        set_plant(TOP_MHZ, 0.0);
        reset_dut();
        write_reg(DIVIDE, 16'd16);
        write_reg(CONTROL, COLD_START);
        while (!dut.search_start) @(posedge clk);
        #0.002;
        first_age = reset_age;
        check(first_age == SETTLE_CYCLES, "first_search_waits");
        wait_lock(LOCK_LIMIT, cycles);
        check(locked, "cold_locked");

        // a warm start at the locked codes closes the loop at once
        write_reg(BAND, 16'(coarse));
        write_reg(FINE, 16'(fine));
        write_reg(CONTROL, WARM_START);
        warm_close = 0;
        while (!dut.loop_closed && warm_close < 100) begin
            @(posedge clk);
            #0.002;
            warm_close++;
        end
        check(warm_close <= 1, "warm_start_without_wait");
        wait_lock(WARM_LIMIT, cycles);
        check(locked, "warm_locked");

        // and a new search starts at once
        write_reg(CONTROL, COLD_START);
        #0.002;
        cold_start_delay = 0;
        while (!dut.search_start && cold_start_delay < 100) begin
            @(posedge clk);
            #0.002;
            cold_start_delay++;
        end
        check(cold_start_delay <= 1, "search_without_wait");
        wait_lock(LOCK_LIMIT, cycles);
        check(locked, "search_locked");

        // until the next reset
        reset_dut();
        write_reg(DIVIDE, 16'd16);
        write_reg(CONTROL, COLD_START);
        while (!dut.search_start) @(posedge clk);
        #0.002;
        second_age = reset_age;
        check(second_age == SETTLE_CYCLES, "waits_after_reset");
        end_case("settle_once", $sformatf("search %0d cycles after reset, then warm start closed after %0d, search after %0d, %0d cycles after the next reset",
                                          first_age, warm_close, cold_start_delay, second_age));
    endtask

    // Ring drift of the fine gate line after power-up, in codes a cycle
    function automatic real settling_drift(real after_ns);
        return u_plant.settle_depth / u_plant.settle_tau_ns * $exp(-after_ns / u_plant.settle_tau_ns)
               * 2.0 * u_plant.HALF_NS / u_plant.alpha;
    endfunction

    // A warm start 45 us after power-up, while the fine gate line still
    // drifts the ring by 0.13 codes a cycle or more up to 60 us, at the loop
    // gain of tt. The loop must stay open to the end of the wait, then lock
    // and hold lock for 40 us without a loss.
    localparam real SETTLE_DRIFT    = 0.13;
    localparam real SETTLE_DRIFT_NS = 60000.0;
    localparam real WARM_AT_NS      = 45000.0;
    localparam int  SETTLED_HOLD    = 2000;

    task automatic warm_settling_case();
        int  cycles;
        int  code;
        int  waited;
        bit  held;
        bit  held_open;
        real power_up_ns;
        real closed_ns;
        real locked_ns;

        begin_case();
        set_plant(TOP_MHZ, 0.0);
        u_plant.alpha        = 1.63e-4;
        u_plant.tau_ns       = 0.0337;
        u_plant.settle_depth = SETTLE_DRIFT * u_plant.alpha * u_plant.settle_tau_ns / (2.0 * u_plant.HALF_NS)
                               * $exp(SETTLE_DRIFT_NS / u_plant.settle_tau_ns);
        code = lock_code(band_16, 800.0);

        power_up_ns         = $realtime;
        u_plant.power_up_ns = power_up_ns;
        reset_dut();
        hold_ring(band_16, code);
        write_reg(DIVIDE, 16'd16);
        write_reg(BAND, 16'(band_16));
        write_reg(FINE, 16'(code));
        while ($realtime - power_up_ns < WARM_AT_NS - 4.0 * u_plant.HALF_NS) @(negedge clk);
        clear_monitors();
        write_reg(CONTROL, WARM_START);
        wait_warm(waited, held_open);
        check(held_open, "held_in_wait");
        @(posedge clk);
        closed_ns = $realtime - power_up_ns;
        wait_lock(LOCK_LIMIT, cycles);
        locked_ns = $realtime - power_up_ns;
        check(locked, "locked");
        hold_check(SETTLED_HOLD, held);
        check(held, "lock_held");
        check(!loss_of_lock, "no_loss_flag");
        check(near(int'(fine), code, FINE_TOLERANCE), "fine_code");
        check(lines_ok(), "lines_sum_to_fine");
        end_case("warm_in_settling", $sformatf("drift %.2f codes a cycle at 45 us and %.2f at 60 us, loop closed at %.1f us (%.3f), locked at %.1f us, held %0d cycles  fine %0d (expected %0d)",
                                               settling_drift(45000.0), settling_drift(60000.0),
                                               closed_ns * 1.0e-3, settling_drift(closed_ns),
                                               locked_ns * 1.0e-3, SETTLED_HOLD, fine, code));
        u_plant.settle_depth = 0.0;
        u_plant.alpha        = 2.0e-4;
        u_plant.tau_ns       = 0.030;
    endtask

    // ------------------------------------------------------------------------
    // Stopped reference
    // ------------------------------------------------------------------------

    localparam real STOP_NS        = 2000.0;
    localparam real LOCKED_FALL_NS = 1000.0;

    // Locked at N 16, the reference stops for 2 us while the ring runs on at
    // its frozen code. locked must fall within 1 us on the divider's edges
    // alone, and once the reference returns the loss must be flagged and the
    // loop relock on its band from the last locked code.
    task automatic reference_stop_case();
        int          cycles;
        int          waited;
        int          flag_cycles;
        int          edges_at_stop;
        int          edges_at_return;
        int          fall_edges;
        bit          held;
        bit          held_open;
        bit          stood_still;
        bit          stayed_low;
        bit          watch_raised;
        logic [10:0] code_before;
        logic [10:0] reload;
        logic [15:0] status_stopped;
        real         fall_ns;

        begin_case();
        set_plant(TOP_MHZ, 0.0);
        reset_dut();
        warm_start_n16(fine_16, 0);
        wait_warm(waited, held_open);
        wait_lock(WARM_LIMIT, cycles);
        hold_check(200, held);
        check(held_open && held && !loss_of_lock, "locked_before");
        clear_monitors();
        code_before = dut.u_sequencer.locked_code;

        // stop, and time the fall of locked from the last reference edge
        watch_armed         = 1'b0;
        u_plant.stop_for_ns = STOP_NS;
        u_plant.stop_at_ns  = $realtime;
        while (!u_plant.reference_held) #0.1;
        edges_at_stop = divider_edges;
        while (locked && $realtime < u_plant.resumed_ns) #0.1;
        fall_ns    = $realtime - u_plant.stopped_ns;
        fall_edges = divider_edges - edges_at_stop;
        check(!locked && fall_ns <= LOCKED_FALL_NS, "locked_falls_within_1us");

        // The sequencer stands in LOCKED without a clock, and a read of
        // STATUS must still show locked clear.
        addr = STATUS;
        #0.001;
        status_stopped = rdata;
        check(status_stopped[0] == 1'b0, "status_unlocked_in_stop");
        stood_still     = dut.in_lock;
        stayed_low      = 1'b1;
        edges_at_return = clock_edges;
        while ($realtime < u_plant.resumed_ns) begin
            #1;
            if (locked) stayed_low = 1'b0;
        end
        check(stood_still && dut.in_lock, "sequencer_stood_still");
        check(stayed_low, "unlocked_through_stop");

        // The watch must raise the loss itself, ahead of the slip count that
        // the divider edges of the stop also upset.
        watch_raised = 1'b0;
        while (!loss_of_lock && clock_edges - edges_at_return < 100) begin
            @(posedge clk);
            #0.002;
            if (dut.reference_lost && dut.in_lock && dut.lock_lost) watch_raised = 1'b1;
        end
        flag_cycles = clock_edges - edges_at_return;
        check(loss_of_lock && watch_raised, "loss_flagged_on_return");
        cycles = 0;
        while (!dut.acquiring && cycles < 100) begin
            @(posedge clk);
            cycles++;
        end
        #0.002;
        reload = fine;
        check(dut.acquiring && reload == code_before, "reloaded_from_locked_code");
        wait_lock(LOCK_LIMIT, cycles);
        watch_armed = 1'b1;

        check(locked, "relocked");
        check(!search_seen, "no_band_search");
        check(coarse_changes == 0 && int'(coarse) == band_16, "band_kept");
        check(near(int'(fine), fine_16, FINE_TOLERANCE), "fine_code");
        hold_check(HOLD_CYCLES, held);
        check(held, "lock_held");
        check(loss_of_lock, "flag_sticky");
        check(lines_ok(), "lines_sum_to_fine");
        end_case("reference_stop", $sformatf("stopped %.0f ns at N 16, locked fell %.1f ns (%0d divider edges) after the last reference edge, STATUS %04h meanwhile, loss flagged on clk edge %0d of the return, reload %0d (last locked %0d), relock after %0d cycles  band %0d  fine %0d",
                                             STOP_NS, fall_ns, fall_edges, status_stopped, flag_cycles,
                                             reload, code_before, cycles, coarse, fine));
    endtask

    // A search at N 12 on a ring whose first trial gives 3.2 divider edges a
    // reference cycle, the design review's worst case at ff. Every trial is
    // fast, so the search ends in calibration failure, and the watch must
    // flag no stop meanwhile.
    localparam real FAST_EDGES = 3.2;

    task automatic reference_fast_case();
        int  cycles;
        int  edges_before;
        int  stops_before;
        int  peak_before;
        int  case_peak;
        real edges_per_cycle;

        begin_case();
        set_plant(top_for(12, 32, 256.0 * FAST_EDGES), 0.0);
        reset_dut();
        stops_before = false_stops;
        peak_before  = quiet_peak;
        quiet_peak   = 0;
        clear_monitors();
        write_reg(DIVIDE, 16'd12);
        write_reg(CONTROL, COLD_START);
        while (!dut.search_start) @(posedge clk);
        repeat (16) @(posedge clk);
        edges_before = divider_edges;
        repeat (200) @(posedge clk);
        edges_per_cycle = real'(divider_edges - edges_before) / 200.0;
        wait_lock(LOCK_LIMIT, cycles);
        case_peak = quiet_peak;
        if (peak_before > quiet_peak) quiet_peak = peak_before;

        check(search_seen && edges_per_cycle >= FAST_EDGES - 0.05, "fast_first_trial");
        check(cal_fail && !locked, "search_ended");
        check(false_stops == stops_before, "no_stop_flagged");
        end_case("reference_fast", $sformatf("N 12  %.2f divider edges a cycle on the first trial, longest run without a reference edge %0d of %0d, %0d stops flagged, search ended on band %0d",
                                             edges_per_cycle, case_peak, dut.u_reference_watch.STOP_EDGES,
                                             false_stops - stops_before, coarse));
        set_plant(TOP_MHZ, 0.0);
    endtask

    // Over every other case, with the reference running
    task automatic reference_quiet_case();
        begin_case();
        check(watched_edges > 0, "edges_watched");
        check(false_stops == 0, "no_stop_flagged");
        end_case("reference_quiet", $sformatf("%0d divider edges with the reference running, %0d flagged as stopped, longest run without a reference edge %0d of %0d",
                                              watched_edges, false_stops, quiet_peak, dut.u_reference_watch.STOP_EDGES));
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    initial begin
        failures = 0;
        band_16  = 32;
        fine_16  = 1024;
        band_12  = 32;
        fine_12  = 1024;
        rst_n    = 1'b0;

        watch_armed   = 1'b1;
        watched_edges = 0;
        false_stops   = 0;
        quiet_peak    = 0;
        divider_edges = 0;
        clock_edges   = 0;

        decode_rst_n   = 1'b0;
        decode_code    = 11'd1024;
        decode_last    = '0;
        decode_toggles = 0;

        decoder_codes_case();
        decoder_steps_case();
        cold_start_case("cold_n16", 16);
        cold_start_case("cold_n12", 12);
        gear_shift_case();
        warm_start_case();
        capture_case("capture_slow_4pct", -200);
        capture_case("capture_fast_4pct", 200);
        relock_case();
        cal_fail_case();

        // targets between the end bands and their neighbours
        band_rule_case("cold_band0", 16, top_for(16, 0, 258.5), RATIO, 0, 0, 1'b0);
        band_rule_case("cold_band63", 12, top_for(12, 63, 255.5), RATIO, 63, 63, 1'b0);

        // End bands 12 counts beyond the target fail against steps of about
        // 9 (band 0) and 3 counts (band 63). Misses of 6 and 1.5 counts lie
        // within one step and lock.
        band_rule_case("cal_fail_band63", 12, top_for(12, 63, 268.5), RATIO, 63, 63, 1'b1);
        band_rule_case("band63_within_one", 12, top_for(12, 63, 257.5), RATIO, 63, 63, 1'b0);
        band_rule_case("cal_fail_band0", 16, top_for(16, 0, 244.0), RATIO, 0, 0, 1'b1);
        band_rule_case("band0_within_one", 16, top_for(16, 0, 250.0), RATIO, 0, 0, 1'b0);

        // Bands 1 and 2 both about 7 counts from the target across a 5.7%
        // step, which needs a capacitance ratio of 4.81.
        band_rule_case("interior_wide_step", 16, top_for(16, 1, 263.1, 4.81), 4.81, 1, 2, 1'b0);

        control_case();
        divide_case();
        gain_case();
        status_case();
        band_fine_case();
        duty_register_case();
        restart_case('{100, 400, 900});
        control_rmw_case();
        presets_in_lock_case();
        search_end_case();
        duty_case("duty_offset_pos45", 45.0);
        duty_case("duty_offset_neg45", -45.0);
        reset_search_case();
        cold_stray_case("cold_stray_n16", 16);
        cold_stray_case("cold_stray_n12", 12);
        warm_stray_case();
        warm_timeout_case();
        relock_timeout_case();
        reference_stop_case();
        reference_fast_case();
        capture_sweep_case("capture_sweep_ss", 1.29e-4, 0.0422);
        capture_sweep_case("capture_sweep_tt", 1.63e-4, 0.0337);
        capture_sweep_case("capture_sweep_ff", 2.08e-4, 0.0274);
        settle_once_case();
        warm_settling_case();
        reference_quiet_case();

        $display("failures = %0d", failures);
        $finish;
    end

endmodule

// ----------------------------------------------------------------------------
// logic_tb.sv  self-checking loop bench around the plant model
// ----------------------------------------------------------------------------

`timescale 1ns/1fs

module logic_tb;

    localparam logic [3:0] CONTROL = 4'd0;
    localparam logic [3:0] DIVIDE  = 4'd1;
    localparam logic [3:0] STATUS  = 4'd3;
    localparam logic [3:0] BAND    = 4'd4;
    localparam logic [3:0] FINE    = 4'd5;

    localparam logic [15:0] COLD_START = 16'h0003;
    localparam logic [15:0] WARM_START = 16'h0005;

    // A 4% capture needs about 16,000 cycles, because the loop must unwind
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
    logic [4:0]  coarse;
    logic [10:0] fine;
    logic        div_rst;
    logic [4:0]  divide;
    logic        locked;
    logic        loss_of_lock;
    logic        cal_fail;
    logic        busy;
    logic [4:0]  tdc_code;

    plant u_plant (
        .ref_clk (ref_clk),
        .clk     (clk),
        .div     (div),
        .q       (q),
        .coarse  (coarse),
        .fine    (fine),
        .div_rst (div_rst),
        .divide  (divide)
    );

    clkgen_ctrl dut (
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
        .fine         (fine),
        .div_rst      (div_rst),
        .divide       (divide),
        .locked       (locked),
        .loss_of_lock (loss_of_lock),
        .cal_fail     (cal_fail),
        .busy         (busy),
        .tdc_code     (tdc_code)
    );

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------

    int          failures;
    string       failed_checks;
    int          case_checks;
    int          case_failures;

    int          coarse_changes;
    logic [4:0]  coarse_last;
    bit          search_seen;
    int          slip_peak;
    bit          shift_pending;
    bit          shift_seen;
    bit          shift_kept;
    logic [10:0] shift_fine;
    logic [20:0] shift_integrator;
    logic        locked_last;

    always @(posedge clk) begin
        #0.002;
        if (coarse != coarse_last) coarse_changes++;
        coarse_last = coarse;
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
    end

    task automatic clear_monitors();
        @(negedge clk);
        coarse_changes = 0;
        coarse_last    = coarse;
        search_seen    = 1'b0;
        slip_peak      = 0;
        shift_pending  = 1'b0;
        shift_seen     = 1'b0;
        shift_kept     = 1'b0;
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
        rst_n = 1'b0;
        sel   = 1'b0;
        write = 1'b0;
        addr  = '0;
        wdata = '0;
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
    endtask

    task automatic set_plant(real top_mhz, real drift);
        u_plant.top_mhz = top_mhz;
        u_plant.drift   = drift;
    endtask

    // Next divider edge placed this many taps past the lock point
    task automatic align_divider(int taps);
        @(negedge clk);
        u_plant.align_ns = (8.5 + real'(taps)) * u_plant.tau_ns;
        @(negedge clk);
    endtask

    task automatic wait_lock(int limit, output int cycles);
        cycles = 0;
        while (!locked && !cal_fail && cycles < limit) begin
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
            $display("case %-16s pass  %0d checks  %s", name, case_checks, detail);
        else
            $display("case %-16s FAIL  %0d of %0d checks failed (%s)  %s",
                     name, case_failures, case_checks, failed_checks.substr(1, failed_checks.len() - 1),
                     detail);
    endtask

    // ------------------------------------------------------------------------
    // Expected results from the plant
    // ------------------------------------------------------------------------

    function automatic real band_mhz(int band);
        return u_plant.top_mhz * ((1.0 - u_plant.spacing) ** real'(band)) * (1.0 + u_plant.drift);
    endfunction

    function automatic int nearest_band(real target_mhz);
        int  best = 0;
        real miss;
        real best_miss = 1.0e9;
        for (int band = 0; band < 32; band++) begin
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

    task automatic cold_start_case(string name, int n);
        int          cycles;
        int          band;
        int          code;
        bit          held;
        real         target_mhz;
        logic [15:0] status;

        begin_case();
        set_plant(1100.0, 0.0);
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

        if (n == 16) begin
            band_16 = int'(coarse);
            fine_16 = int'(fine);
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
    // divider 7 taps late, and locked inside its 125-cycle run.
    task automatic warm_start_case();
        int cycles;
        bit held;

        begin_case();
        set_plant(1100.0, 0.0);
        reset_dut();
        write_reg(DIVIDE, 16'd16);
        write_reg(BAND, 16'(band_16));
        write_reg(FINE, 16'(fine_16));
        clear_monitors();
        align_divider(7);
        write_reg(CONTROL, WARM_START);
        wait_lock(WARM_LIMIT, cycles);

        check(locked, "locked");
        check(!search_seen, "no_band_search");
        check(coarse_changes == 0 && int'(coarse) == band_16, "band_kept");
        check(near(int'(fine), fine_16, FINE_TOLERANCE), "fine_code");
        hold_check(HOLD_CYCLES, held);
        check(held, "lock_held");
        end_case("warm_start", $sformatf("lock after %0d cycles from 7 taps late  band %0d  fine %0d",
                                         cycles, coarse, fine));
    endtask

    // A 4% error is 200 fine steps at the plant's alpha.
    task automatic capture_case(string name, int offset);
        int cycles;
        bit held;

        begin_case();
        set_plant(1100.0, 0.0);
        reset_dut();
        write_reg(DIVIDE, 16'd16);
        write_reg(BAND, 16'(band_16));
        write_reg(FINE, 16'(fine_16 + offset));
        clear_monitors();
        write_reg(CONTROL, WARM_START);
        wait_lock(LOCK_LIMIT, cycles);

        check(locked, "locked");
        check(coarse_changes == 0 && int'(coarse) == band_16, "band_kept");
        check(near(int'(fine), fine_16, FINE_TOLERANCE), "fine_code");
        check(slip_peak < 31, "slip_unsaturated");
        hold_check(HOLD_CYCLES, held);
        check(held, "lock_held");
        end_case(name, $sformatf("start %0d steps off  lock after %0d cycles  peak slip %0d  fine %0d",
                                 offset, cycles, slip_peak, fine));
    endtask

    // Drift of +3% over 200 cycles, faster than the tracking gear follows
    task automatic relock_case();
        int cycles;
        int loss_cycles;
        int code;
        bit held;

        begin_case();
        set_plant(1100.0, 0.0);
        reset_dut();
        write_reg(DIVIDE, 16'd16);
        write_reg(BAND, 16'(band_16));
        write_reg(FINE, 16'(fine_16));
        align_divider(0);
        write_reg(CONTROL, WARM_START);
        wait_lock(WARM_LIMIT, cycles);
        check(locked, "locked_before");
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
        check(loss_of_lock, "flag_sticky");
        write_reg(STATUS, 16'd0);
        check(!loss_of_lock, "flag_cleared");
        end_case("relock_drift", $sformatf("loss after %0d cycles  relock after %0d  fine %0d (expected %0d)",
                                           loss_cycles, cycles, fine, code));
    endtask

    // Band 0 is 500 MHz, well short of 800 MHz
    task automatic cal_fail_case();
        int          cycles;
        logic [15:0] status;

        begin_case();
        set_plant(500.0, 0.0);
        reset_dut();
        write_reg(DIVIDE, 16'd16);
        write_reg(CONTROL, COLD_START);
        wait_lock(LOCK_LIMIT, cycles);

        check(cal_fail, "cal_fail");
        check(!locked, "not_locked");
        check(!busy, "not_busy");
        read_reg(STATUS, status);
        check(status[2] && !status[0], "status");
        end_case("cal_fail", $sformatf("ends after %0d cycles on band %0d", cycles, coarse));
    endtask

    task automatic divide_case();
        logic [15:0] value;
        logic [15:0] low;
        logic [15:0] high;

        begin_case();
        set_plant(1100.0, 0.0);
        reset_dut();
        write_reg(DIVIDE, 16'd14);
        read_reg(DIVIDE, value);
        check(value == 16'd14, "accepts_14");
        write_reg(DIVIDE, 16'd11);
        read_reg(DIVIDE, low);
        check(low == 16'd14, "refuses_11");
        write_reg(DIVIDE, 16'd17);
        read_reg(DIVIDE, high);
        check(high == 16'd14, "refuses_17");
        end_case("divide_refused", $sformatf("reads %0d, %0d after 11, %0d after 17", value, low, high));
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    initial begin
        failures = 0;
        band_16  = 16;
        fine_16  = 1024;
        rst_n    = 1'b0;

        cold_start_case("cold_n16", 16);
        cold_start_case("cold_n12", 12);
        gear_shift_case();
        warm_start_case();
        capture_case("capture_slow_4pct", -200);
        capture_case("capture_fast_4pct", 200);
        relock_case();
        cal_fail_case();
        divide_case();

        $display("failures = %0d", failures);
        $finish;
    end

endmodule

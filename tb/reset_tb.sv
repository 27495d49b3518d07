// ----------------------------------------------------------------------------
// reset_tb.sv  unknown outputs of clkgen_ctrl after reset
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module reset_tb;

    logic        clk = 1'b0;
    logic        clock_running = 1'b1;
    logic        rst_n;
    logic        div;
    logic [15:0] q;
    logic        sel;
    logic        write;
    logic [3:0]  addr;
    logic [15:0] wdata;
    logic [15:0] rdata;
    logic [5:0]  coarse;
    logic [5:0]  fine_bits;
    logic [30:0] fine_units;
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

    always #10 if (clock_running) clk = ~clk;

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

    // ------------------------------------------------------------------------
    // Output scan
    // ------------------------------------------------------------------------

    // Each output is counted once, however many scans find it unknown.
    localparam int OUTPUTS = 16;

    logic [OUTPUTS-1:0] unknown_seen = '0;
    int                 unknown_outputs;
    logic               locked_before;
    logic               locked_stopped;

    task automatic scan(string phase);
        logic [OUTPUTS-1:0] flags;
        string              names [OUTPUTS];
        names = '{"rdata", "coarse", "fine_bits", "fine_units", "div_rst", "divide",
                  "locked", "loss_of_lock", "cal_fail", "lock_timeout", "busy", "tdc_code",
                  "compare_clk", "zero", "trim", "dca"};
        flags = {$isunknown(dca), $isunknown(trim), $isunknown(zero),
                 $isunknown(compare_clk), $isunknown(tdc_code), $isunknown(busy),
                 $isunknown(lock_timeout), $isunknown(cal_fail), $isunknown(loss_of_lock), $isunknown(locked),
                 $isunknown(divide), $isunknown(div_rst), $isunknown(fine_units),
                 $isunknown(fine_bits), $isunknown(coarse), $isunknown(rdata)};
        for (int k = 0; k < OUTPUTS; k++)
            if (flags[k] && !unknown_seen[k])
                $display("unknown %s %s", names[k], phase);
        unknown_seen = unknown_seen | flags;
    endtask

    // ------------------------------------------------------------------------
    // Reset, then read every register address
    // ------------------------------------------------------------------------

    // Data inputs stay unknown through reset, since the analog side gives
    // no promise about them before the loop starts.
    initial begin
        rst_n   = 1'b0;
        div     = 1'bx;
        q       = 'x;
        compare = 1'bx;
        sel     = 1'b0;
        write = 1'b0;
        addr    = '0;
        wdata   = '0;

        #1;
        scan("in_reset");
        repeat (3) @(negedge clk);
        scan("in_reset");

        div     = 1'b0;
        q       = 16'h00FF;
        compare = 1'b0;
        rst_n   = 1'b1;
        repeat (3) @(negedge clk);
        for (int where = 0; where < 16; where++) begin
            addr = 4'(where);
            #1;
            scan("after_reset");
        end

        // duty loop through its searches, with alternating decisions
        @(negedge clk);
        sel   = 1'b1;
        write = 1'b1;
        addr  = 4'd0;
        wdata = 16'h0008;
        @(negedge clk);
        sel   = 1'b0;
        write = 1'b0;
        addr  = 4'd6;
        repeat (200) begin
            @(negedge clk);
            if (compare_clk) compare = ~compare;
            #1;
            scan("duty_running");
        end

        // warm start through the settling wait, with the error switching
        // sign so the fine lines move
        @(negedge clk);
        sel   = 1'b1;
        write = 1'b1;
        addr  = 4'd0;
        wdata = 16'h0005;
        @(negedge clk);
        sel   = 1'b0;
        write = 1'b0;
        addr  = 4'd5;
        repeat (dut.u_sequencer.SETTLE_CYCLES + 200) begin
            @(negedge clk);
            q   = q == 16'h03FF ? 16'h003F : 16'h03FF;
            div = 1'b1;
            #2;
            div = 1'b0;
            scan("loop_running");
        end

        // Reference stopped while locked, the divider running on, so that
        // the stop detector's flip-flops set and clear
        locked_before = locked;
        @(negedge clk);
        clock_running = 1'b0;
        repeat (40) begin
            #8;
            div = 1'b1;
            #2;
            div = 1'b0;
            #10;
            scan("reference_stopped");
        end
        locked_stopped = locked;
        clock_running  = 1'b1;
        repeat (100) begin
            @(negedge clk);
            q   = q == 16'h03FF ? 16'h003F : 16'h03FF;
            div = 1'b1;
            #2;
            div = 1'b0;
            scan("reference_back");
        end
        $display("reference stop: locked %b before, %b while stopped, loss of lock %b after the return",
                 locked_before, locked_stopped, loss_of_lock);

        unknown_outputs = $countones(unknown_seen);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule

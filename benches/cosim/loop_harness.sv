// ----------------------------------------------------------------------------
// loop_harness.sv  loop logic wrapped for ngspice d_cosim
// ----------------------------------------------------------------------------

// d_cosim's shim tests each output bit with a 32-bit shift, so bits above
// 31 of one port read back as lower ones. The 53-bit vector therefore
// leaves in two ports, which a deck sees as one, most significant first.
module loop_harness #(
    parameter int SETTLE_CYCLES = 6144
) (
    input  logic [19:0] din,
    output logic [20:0] dout_high,
    output logic [31:0] dout_low
);

    // ------------------------------------------------------------------------
    // Start file
    // ------------------------------------------------------------------------

    // Words: mode (0 cold, 1 warm), N, band, fine preset, and the idle cycles
    // between the last preset write and the warm start. A missing or short
    // file stops the run, because a default start would look like a result.
    // The d_cosim shim frees its Verilator context after setup, so $fopen
    // crashes and $fatal hangs on a freed mutex. The check therefore uses
    // sentinel words and leaves through exit() from inline C++.
    logic [15:0] start_words [0:4];

    initial begin
        for (int k = 0; k < 5; k++)
            start_words[k] = 16'hFFFF;
        $readmemh("cosim_start.hex", start_words);
        if (start_words[0] > 16'd1 || start_words[4] == 16'hFFFF) begin
`ifdef VERILATOR
            $c("std::fputs(\"loop_harness: cosim_start.hex is missing or incomplete\\n\", stderr);",
               "std::exit(1);");
`else
            $fatal(1, "loop_harness: cosim_start.hex is missing or incomplete");
`endif
        end
    end

    // ------------------------------------------------------------------------
    // Logic under co-simulation
    // ------------------------------------------------------------------------

    logic        clk;
    logic        rst_n;
    logic        sel;
    logic        write;
    logic [3:0]  addr;
    logic [15:0] wdata;
    logic [15:0] rdata;
    logic [5:0]  coarse;
    logic [5:0]  fine_bits;
    logic [30:0] fine_units;
    logic [4:0]  divide;
    logic [4:0]  tdc_code;
    logic        div_rst;
    logic        locked;
    logic        loss_of_lock;
    logic        cal_fail;
    logic        busy;
    logic [5:0]  coarse_out;
    logic [5:0]  bits_out;
    logic [30:0] units_out;
    logic [52:0] dout;

    assign clk   = din[0];
    assign rst_n = din[18];

    clkgen_ctrl #(
        .SETTLE_CYCLES (SETTLE_CYCLES)
    ) u_ctrl (
        .clk          (clk),
        .rst_n        (rst_n),
        .div          (din[1]),
        .q            (din[17:2]),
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
        .compare      (1'b0),
        .compare_clk  (),
        .zero         (),
        .trim         (),
        .dca          (),
        .locked       (locked),
        .loss_of_lock (loss_of_lock),
        .cal_fail     (cal_fail),
        .lock_timeout (),
        .busy         (busy),
        .tdc_code     (tdc_code)
    );

    assign dout = {tdc_code, busy, cal_fail, loss_of_lock, locked, div_rst,
                   coarse_out, units_out, bits_out};

    assign {dout_high, dout_low} = dout;

    // ------------------------------------------------------------------------
    // Register writes after reset
    // ------------------------------------------------------------------------

    // A warm start writes the band and fine presets first, and a bench can
    // align the divider while the ring runs at them before the loop closes.
    localparam logic [2:0] WRITE_BAND    = 3'd0;
    localparam logic [2:0] WRITE_FINE    = 3'd1;
    localparam logic [2:0] WRITE_DIVIDE  = 3'd2;
    localparam logic [2:0] WAIT          = 3'd3;
    localparam logic [2:0] WRITE_CONTROL = 3'd4;
    localparam logic [2:0] WRITES_DONE   = 3'd5;

    logic [2:0]  step;
    logic [15:0] idle;
    logic        warm;

    assign warm = start_words[0][0];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            step  <= warm ? WRITE_BAND : WRITE_DIVIDE;
            idle  <= '0;
            sel   <= 1'b0;
            write <= 1'b0;
            addr  <= '0;
            wdata <= '0;
        end else begin
            sel   <= step != WRITES_DONE && step != WAIT;
            write <= step != WRITES_DONE && step != WAIT;
            case (step)
                WRITE_BAND: begin
                    addr  <= 4'd4;
                    wdata <= start_words[2];
                    step  <= WRITE_FINE;
                end
                WRITE_FINE: begin
                    addr  <= 4'd5;
                    wdata <= start_words[3];
                    step  <= WRITE_DIVIDE;
                end
                WRITE_DIVIDE: begin
                    addr  <= 4'd1;
                    wdata <= start_words[1];
                    step  <= warm && start_words[4] != 16'd0 ? WAIT : WRITE_CONTROL;
                end
                WAIT: begin
                    idle <= idle + 16'd1;
                    if (idle + 16'd1 == start_words[4])
                        step <= WRITE_CONTROL;
                end
                WRITE_CONTROL: begin
                    addr  <= 4'd0;
                    wdata <= warm ? 16'h0005 : 16'h0003;
                    step  <= WRITES_DONE;
                end
                default: ;
            endcase
        end

    // ------------------------------------------------------------------------
    // Codes to the ring
    // ------------------------------------------------------------------------

    // Until the warm start is written, the ring gets the band and fine
    // presets, as it would run after an earlier lock on that band, because
    // the logic keeps presets off the bank until the command. From that edge
    // on the logic's own codes pass, and they start at the same presets.
    logic        handed_over;
    logic [10:0] preset_fine;
    logic [30:0] preset_units;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)                            handed_over <= !warm;
        else if (sel && write && addr == 4'd0) handed_over <= 1'b1;

    assign preset_fine = start_words[3][10:0];

    always_comb
        for (int k = 0; k < 31; k++)
            preset_units[k] = preset_fine[10:6] > 5'(k);

    assign coarse_out = handed_over ? coarse     : start_words[2][5:0];
    assign bits_out   = handed_over ? fine_bits  : preset_fine[5:0];
    assign units_out  = handed_over ? fine_units : preset_units;

endmodule

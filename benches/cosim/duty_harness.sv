// ----------------------------------------------------------------------------
// duty_harness.sv  duty loop logic wrapped for ngspice d_cosim
// ----------------------------------------------------------------------------

module duty_harness (
    input  logic [2:0]  din,
    output logic [13:0] dout
);

    // ------------------------------------------------------------------------
    // Logic under co-simulation
    // ------------------------------------------------------------------------

    logic        clk;
    logic        rst_n;
    logic        compare;
    logic        sel;
    logic        write;
    logic [3:0]  addr;
    logic [15:0] wdata;
    logic [15:0] rdata;
    logic        compare_clk;
    logic        zero;
    logic [4:0]  trim;
    logic [5:0]  dca;
    logic        tracking;

    assign clk     = din[0];
    assign rst_n   = din[1];
    assign compare = din[2];

    clkgen_ctrl u_ctrl (
        .clk          (clk),
        .rst_n        (rst_n),
        .div          (1'b0),
        .q            (16'd0),
        .sel          (sel),
        .write        (write),
        .addr         (addr),
        .wdata        (wdata),
        .rdata        (rdata),
        .coarse       (),
        .fine_bits    (),
        .fine_units   (),
        .div_rst      (),
        .divide       (),
        .compare      (compare),
        .compare_clk  (compare_clk),
        .zero         (zero),
        .trim         (trim),
        .dca          (dca),
        .locked       (),
        .loss_of_lock (),
        .cal_fail     (),
        .lock_timeout (),
        .busy         (),
        .tdc_code     ()
    );

    assign dout = {tracking, zero, compare_clk, trim, dca};

    // ------------------------------------------------------------------------
    // Duty enable, then DUTY read back
    // ------------------------------------------------------------------------

    // The PLL stays disabled, because the bench feeds the DCA from its own
    // 800 MHz source. The tracking flag is read from DUTY bit 14, as a host
    // would see it.
    logic written;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            written <= 1'b0;
            sel     <= 1'b0;
            write   <= 1'b0;
            addr    <= 4'd0;
            wdata   <= 16'd0;
        end else if (!written) begin
            written <= 1'b1;
            sel     <= 1'b1;
            write   <= 1'b1;
            addr    <= 4'd0;
            wdata   <= 16'h0008;
        end else begin
            sel   <= 1'b1;
            write <= 1'b0;
            addr  <= 4'd6;
        end

    assign tracking = rdata[14];

endmodule

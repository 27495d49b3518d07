// ----------------------------------------------------------------------------
// tdc_decode.sv  retimed thermometer count of the TDC taps
// ----------------------------------------------------------------------------

module tdc_decode (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] q,
    output logic [4:0]  code
);

    // Counting ones rather than finding the first zero makes a bubble in the
    // thermometer code cost at most one LSB.
    logic [4:0] ones;

    always_comb begin
        ones = '0;
        for (int k = 0; k < 16; k++)
            ones = ones + {4'd0, q[k]};
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) code <= 5'd8;
        else        code <= ones;

endmodule

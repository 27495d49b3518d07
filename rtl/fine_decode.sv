// ----------------------------------------------------------------------------
// fine_decode.sv  fine code to binary and unit lines
// ----------------------------------------------------------------------------

// Every line is registered from the decode of the code register's next
// value, on the same edge, so a code change switches only the lines whose
// value changes and the lines add no cycle of latency.
module fine_decode #(
    parameter logic [10:0] RESET_CODE = 11'd1024
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [10:0] code_next,
    output logic [5:0]  fine_bits,
    output logic [30:0] fine_units
);

    function automatic logic [30:0] units_of(logic [4:0] segment);
        logic [30:0] units;
        for (int k = 0; k < 31; k++)
            units[k] = segment > 5'(k);
        return units;
    endfunction

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            fine_bits  <= RESET_CODE[5:0];
            fine_units <= units_of(RESET_CODE[10:6]);
        end else begin
            fine_bits  <= code_next[5:0];
            fine_units <= units_of(code_next[10:6]);
        end

endmodule

// ----------------------------------------------------------------------------
// reference_watch.sv  stopped-reference detector on the divider clock
// ----------------------------------------------------------------------------

// The logic clock stops with the reference, so the divider, which runs on
// with the free-running DCO, counts its own edges since it last saw a
// reference cycle. The stop flag reaches locked without any clk edge, and it
// clears only after RETURN_CYCLES reference cycles, by which time the clk
// side has taken it and left LOCKED.
module reference_watch #(
    parameter int STOP_EDGES    = 8,
    parameter int RETURN_CYCLES = 4
) (
    input  logic clk,
    input  logic rst_n,
    input  logic div,
    output logic stopped,
    output logic lost
);

    localparam int QUIET_BITS  = $clog2(STOP_EDGES);
    localparam int RETURN_BITS = $clog2(RETURN_CYCLES);

    // ------------------------------------------------------------------------
    // Reference cycle count, clk domain
    // ------------------------------------------------------------------------

    // Eight states, so that a sample repeats only when a whole multiple of 8
    // reference cycles passes between two divider edges, far slower than
    // any band runs.
    logic [2:0] cycle_count;
    logic [2:0] cycle_gray;
    logic [2:0] cycle_next;

    assign cycle_next = cycle_count + 3'd1;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            cycle_count <= '0;
            cycle_gray  <= '0;
        end else begin
            cycle_count <= cycle_next;
            cycle_gray  <= cycle_next ^ (cycle_next >> 1);
        end

    // ------------------------------------------------------------------------
    // Gray crossing and quiet count, divider domain
    // ------------------------------------------------------------------------

    logic [2:0]             gray_meta;
    logic [2:0]             gray_sync;
    logic [2:0]             gray_last;
    logic                   reference_edge;
    logic [QUIET_BITS-1:0]  quiet_edges;
    logic [RETURN_BITS-1:0] returned;

    assign reference_edge = gray_sync != gray_last;

    always_ff @(posedge div or negedge rst_n)
        if (!rst_n) begin
            gray_meta   <= '0;
            gray_sync   <= '0;
            gray_last   <= '0;
            quiet_edges <= '0;
            returned    <= '0;
            stopped     <= 1'b0;
        end else begin
            gray_meta <= cycle_gray;
            gray_sync <= gray_meta;
            gray_last <= gray_sync;

            if (reference_edge) begin
                quiet_edges <= '0;
                if (stopped) begin
                    returned <= returned + 1'b1;
                    if (returned == RETURN_BITS'(RETURN_CYCLES - 1))
                        stopped <= 1'b0;
                end
            end else if (quiet_edges == QUIET_BITS'(STOP_EDGES - 1)) begin
                stopped  <= 1'b1;
                returned <= '0;
            end else begin
                quiet_edges <= quiet_edges + 1'b1;
            end
        end

    // ------------------------------------------------------------------------
    // Stop flag back into the clk domain
    // ------------------------------------------------------------------------

    // clk is stopped while the flag rises, so the synchroniser still holds 0
    // and the rise gives one pulse after the second clk edge of the return.
    logic stop_meta;
    logic stop_sync;
    logic stop_last;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            stop_meta <= 1'b0;
            stop_sync <= 1'b0;
            stop_last <= 1'b0;
        end else begin
            stop_meta <= stopped;
            stop_sync <= stop_meta;
            stop_last <= stop_sync;
        end

    assign lost = stop_sync && !stop_last;

endmodule

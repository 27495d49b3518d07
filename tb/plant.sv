// ----------------------------------------------------------------------------
// plant.sv  DCO, divider and TDC model for the logic bench
// ----------------------------------------------------------------------------

`timescale 1ns/1fs

module plant (
    output logic        ref_clk,
    output logic        clk,
    output logic        div,
    output logic [15:0] q,
    input  logic [5:0]  coarse,
    input  logic [5:0]  fine_bits,
    input  logic [30:0] fine_units,
    input  logic        div_rst,
    input  logic [4:0]  divide,
    input  logic        compare_clk,
    input  logic        zero,
    input  logic [4:0]  trim,
    input  logic [5:0]  dca,
    output logic        compare
);

    // ------------------------------------------------------------------------
    // Parameters, set by the bench between cases
    // ------------------------------------------------------------------------

    real top_mhz   = 1000.0;  // band 0 at fine 1024
    real ratio     = 3.45;    // node capacitance, band 63 over band 0
    real alpha     = 2.0e-4;  // fine step, fraction of frequency
    real tau_ns    = 0.030;   // TDC tap delay
    real drift     = 0.0;     // temperature-like frequency shift
    real jitter_ns = 0.002;   // peak of the uniform edge jitter
    real align_ns  = -1.0;    // one-shot divider alignment, late of reference

    real settle_depth  = 0.0;     // ring's deficit at power-up, fraction of f
    real settle_tau_ns = 14300.0; // fine gate line after power-up
    real power_up_ns   = 0.0;

    real vos_mv        = 0.0;     // comparator offset, input referred
    real duty_pct      = 48.6;    // output duty at DCA code 32
    real dca_step_pct  = 0.25;    // duty step of one DCA code
    real trim_step_mv  = 3.75;    // trim step, 16 steps either side of code 16
    real vdd_mv        = 1800.0;

    real stop_at_ns    = 1.0e18;  // reference held from about this time
    real stop_for_ns   = 0.0;     // for this long, in whole half periods

    localparam real HALF_NS  = 10.0;
    localparam real SETTLE   = 0.001;
    localparam real PULSE_NS = 2.5;
    localparam real NEVER    = 1.0e18;

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    int          bad_lines;   // reads of unit lines that are no thermometer
    real         now_ns;
    real         phase;       // DCO cycles
    real         freq_ghz;
    real         next_edge;   // DCO phase of the next divider edge
    logic [7:0]  edge_state;  // counter state just after that edge
    real         ref_next_ns;
    real         ref_rise_ns;
    real         fall_ns;
    bit          reference_held;
    real         stopped_ns;  // last reference edge before the stop
    real         resumed_ns;  // first reference edge after it
    logic        held;
    int unsigned noise_state;

    // Each coarse unit adds the same capacitance to a ring node, so the
    // step is near 3.9% at band 0 and 1.1% at band 63 for a ratio of 3.45.
    function automatic real band_ghz(int band);
        return top_mhz * 1.0e-3 / (1.0 + (ratio - 1.0) * real'(band) / 63.0) * (1.0 + drift);
    endfunction

    // The ring adds up its lines, binary and unit alike, so it takes the code
    // they sum to, and the unit lines must fill from unit 0 upward.
    function automatic int line_code();
        return int'(fine_bits) + 64 * $countones(fine_units);
    endfunction

    function automatic bit thermometer(logic [30:0] units);
        return !$isunknown(units) && (units & (units + 31'd1)) == '0;
    endfunction

    // The fine gate line rises after power-up, so the ring starts slow and
    // its deficit decays with the line's time constant.
    function automatic real settling();
        if (settle_depth == 0.0) return 1.0;
        return 1.0 - settle_depth * $exp(-(now_ns - power_up_ns) / settle_tau_ns);
    endfunction

    function automatic real dco_ghz();
        return band_ghz(int'(coarse)) * (1.0 + alpha * (real'(line_code()) - 1024.0)) * settling();
    endfunction

    // ------------------------------------------------------------------------
    // Divider counter
    // ------------------------------------------------------------------------

    // The divider is a twisted-ring counter of eight TSPC stages, bit k being
    // node qb<k>, with div following qb1. A state off its cycle stays off it
    // until the counter is reset, and gives extra edges meanwhile.
    localparam logic [7:0] DIVIDER_RESET = 8'b0101_0110;

    function automatic logic [7:0] divider_next(logic [7:0] state, logic [4:0] n);
        logic en5;
        logic en6;
        logic en7;
        en5 = !(n[4] || n[1]);
        en6 = !(n[4] || !(n[1] || n[0]));
        en7 = n[4] || (n[1] && n[0]);
        return {~state[6:0], (en5 && state[5]) || (en6 && !state[6]) || (en7 && state[7])};
    endfunction

    // DCO cycles from a state to the next rise of qb1, and the state after it
    function automatic int cycles_to_edge(ref logic [7:0] state);
        logic [7:0] after;
        for (int k = 1; k <= 32; k++) begin
            after = divider_next(state, divide);
            if (!state[1] && after[1]) begin
                state = after;
                return k;
            end
            state = after;
        end
        return 0;
    endfunction

    // DCO phase of the next divider edge, counted from the edge at start
    function automatic real edge_from(real start);
        int cycles;
        cycles = cycles_to_edge(edge_state);
        return cycles > 0 ? start + real'(cycles) : -1.0;
    endfunction

    // Counter state at power-up, set by the bench before the logic's reset
    task automatic power_up_divider(logic [7:0] state);
        held       = 1'b0;
        edge_state = state;
        next_edge  = edge_from($ceil(phase) - 1.0);
    endtask

    // Fixed-seed generator, so every run sees the same jitter
    function automatic real jitter();
        noise_state = noise_state * 32'd1664525 + 32'd1013904223;
        return jitter_ns * (2.0 * real'(noise_state >> 8) / 16777216.0 - 1.0);
    endfunction

    // Taps follow the reference level, so a late edge reads all ones and
    // an early one (reference already low) reads zeros.
    function automatic logic [15:0] tdc(real delay_ns);
        logic [15:0] taps;
        for (int k = 0; k < 16; k++)
            if (delay_ns < HALF_NS) taps[k] = delay_ns > real'(k + 1) * tau_ns;
            else                    taps[k] = delay_ns - HALF_NS < real'(k + 1) * tau_ns;
        return taps;
    endfunction

    task automatic advance(real target_ns);
        if (target_ns > now_ns) begin
            #(target_ns - now_ns);
            phase  = phase + freq_ghz * (target_ns - now_ns);
            now_ns = target_ns;
        end
    endtask

    // Codes are read just after each reference edge, once the logic has
    // settled, and the divider restarts from its reset state on release.
    task automatic refresh();
        if (!thermometer(fine_units) || $isunknown(fine_bits)) bad_lines++;
        freq_ghz = dco_ghz();
        if (div_rst && !held) begin
            held      = 1'b1;
            next_edge = -1.0;
            div       = 1'b0;
        end else if (!div_rst && held) begin
            held       = 1'b0;
            edge_state = DIVIDER_RESET;
            next_edge  = edge_from($ceil(phase) - 1.0);
        end

        // Place the next divider edge a set time after the next reference
        // rising edge, as a transistor deck started near lock would.
        if (align_ns >= 0.0 && ref_clk && !held) begin
            next_edge = phase + freq_ghz * (2.0 * HALF_NS - SETTLE + align_ns);
            align_ns  = -1.0;
        end
    endtask

    // ------------------------------------------------------------------------
    // Duty path
    // ------------------------------------------------------------------------

    function automatic real duty_at(int code);
        return duty_pct + dca_step_pct * (real'(code) - 32.0);
    endfunction

    // The averager gives duty times VDD against VDD/2, and zero shorts the
    // comparator inputs, leaving only the offset and the trim.
    function automatic logic decision(logic shorted, int trim_code, int dca_code);
        real input_mv;
        input_mv = shorted ? 0.0 : (duty_at(dca_code) - 50.0) * vdd_mv / 100.0;
        return input_mv + vos_mv + trim_step_mv * (real'(trim_code) - 16.0) > 0.0;
    endfunction

    initial compare = 1'b0;

    always @(posedge compare_clk)
        compare <= decision(zero, int'(trim), int'(dca));

    // ------------------------------------------------------------------------
    // Event loop
    // ------------------------------------------------------------------------

    initial begin
        real edge_ns;

        ref_clk        = 1'b0;
        clk            = 1'b1;
        div            = 1'b0;
        q              = 16'h00FF;
        now_ns         = 0.0;
        phase          = 0.0;
        ref_next_ns    = HALF_NS;
        ref_rise_ns    = -2.0 * HALF_NS;
        fall_ns        = NEVER;
        held           = 1'b0;
        reference_held = 1'b0;
        stopped_ns     = NEVER;
        resumed_ns     = NEVER;
        noise_state    = 32'd12345;
        bad_lines      = 0;
        freq_ghz       = dco_ghz();
        edge_state     = DIVIDER_RESET;
        next_edge      = 16.0;

        forever begin
            // The ring and divider run on while the reference is held.
            if (ref_next_ns >= stop_at_ns) begin
                reference_held = 1'b1;
                stopped_ns     = ref_next_ns - HALF_NS;
                ref_next_ns    = ref_next_ns + stop_for_ns;
                resumed_ns     = ref_next_ns;
                stop_at_ns     = NEVER;
            end

            edge_ns = next_edge >= 0.0 ? now_ns + (next_edge - phase) / freq_ghz : NEVER;
            if (edge_ns < now_ns) edge_ns = now_ns;

            if (ref_next_ns <= edge_ns && ref_next_ns <= fall_ns) begin
                advance(ref_next_ns);
                reference_held = 1'b0;
                ref_clk = ~ref_clk;
                clk     = ~ref_clk;
                if (ref_clk) ref_rise_ns = now_ns;
                ref_next_ns = ref_next_ns + HALF_NS;
                advance(now_ns + SETTLE);
                refresh();
            end else if (edge_ns <= fall_ns) begin
                advance(edge_ns);
                phase     = next_edge;
                next_edge = edge_from(next_edge);
                q         = tdc(now_ns - ref_rise_ns + jitter());
                div       = 1'b1;
                fall_ns   = now_ns + PULSE_NS;
            end else begin
                advance(fall_ns);
                div     = 1'b0;
                fall_ns = NEVER;
            end
        end
    end

endmodule

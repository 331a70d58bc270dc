// =============================================================================
// loop_model.sv                behavioural line and detector around the logic
// =============================================================================

`timescale 1ns / 1ps

module loop_model (
    input  logic        lclk,
    input  logic [29:0] en,
    input  logic [14:0] sel_even,
    input  logic [14:0] sel_odd,
    input  logic [9:0]  therm,
    output logic        early
);

    // -------------------------------------------------------------------------
    // Settings, written by the bench
    // -------------------------------------------------------------------------

    real         target_ps     = 670.0;
    real         noise_ps      = 0.0;
    int          extra_latency = 0;
    int unsigned seed          = 32'h2545_f491;

    int unsigned errors        = 0;

    // -------------------------------------------------------------------------
    // Line: 20 single cells of 45 ps, two of 90 ps, eight of 135 ps
    // -------------------------------------------------------------------------

    real tap_ps [0:30];

    initial begin
        tap_ps[0] = 45.0;
        for (int k = 1; k <= 30; k++)
            tap_ps[k] = tap_ps[k - 1] + ((k < 20) ? 45.0 : (k < 22) ? 90.0 : 135.0);
    end

    function automatic real code_delay_ps(input int code);
        int k;
        k = code / 10;
        return tap_ps[k] + (code % 10) / 10.0 * (tap_ps[k + 1] - tap_ps[k]);
    endfunction

    // Delay from the pins: the interpolator mixes both mux outputs by its
    // segment count, so a wrong select or weight shows up in the delay.
    function automatic real pin_delay_ps();
        real even_ps;
        real odd_ps;
        int  odd_segments;
        even_ps      = 0.0;
        odd_ps       = 0.0;
        odd_segments = $countones(therm);
        for (int j = 0; j < 15; j++) begin
            if (sel_even[j]) even_ps += tap_ps[2 * j];
            if (sel_odd[j])  odd_ps  += tap_ps[2 * j + 1];
        end
        return ((10 - odd_segments) * even_ps + odd_segments * odd_ps) / 10.0;
    endfunction

    // -------------------------------------------------------------------------
    // Seeded detector noise
    // -------------------------------------------------------------------------

    function automatic real uniform();
        seed ^= seed << 13;
        seed ^= seed >> 17;
        seed ^= seed << 5;
        return (real'(seed) + 1.0) / 4294967297.0;
    endfunction

    function automatic real gaussian();
        real u1;
        real u2;
        u1 = uniform();
        u2 = uniform();
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // -------------------------------------------------------------------------
    // Detector, one decision per lclk cycle
    // -------------------------------------------------------------------------

    // Each decision settles 2 ns after the edge, ahead of the logic's
    // synchroniser, so the loop latency is 3 plus extra_latency cycles.
    logic pipeline [0:7];

    initial early = 1'b0;

    always @(posedge lclk) begin
        #2;
        for (int j = 0; j < 30; j++)
            if (!en[j] && ((j % 2 == 0 && sel_even[j / 2] && $countones(therm) < 10) ||
                           (j % 2 == 1 && sel_odd[j / 2]  && $countones(therm) > 0))) begin
                errors++;
                $display("model: weight on tap %0d with its tail off", j);
            end
        for (int i = 7; i > 0; i--)
            pipeline[i] = pipeline[i - 1];
        pipeline[0] = (pin_delay_ps() + noise_ps * gaussian()) < target_ps;
        early = pipeline[extra_latency];
    end

endmodule

// =============================================================================
// deskew_decode.sv             code to enable, select and thermometer pins
// =============================================================================

`timescale 1ns / 1ps

module deskew_decode (
    input  logic [4:0]  coarse,
    input  logic [3:0]  fine,
    input  logic        point_down,
    output logic [29:0] en,
    output logic [14:0] sel_even,
    output logic [14:0] sel_odd,
    output logic [9:0]  therm,
    output logic [1:0]  region
);

    localparam logic [4:0] LAST_TAP = 5'd29;

    logic [4:0]  tap_base;
    logic [3:0]  weight;
    logic        tap_below;
    logic        base_odd;
    logic [3:0]  base_pair;
    logic [3:0]  next_pair;
    logic [14:0] sel_base;
    logic [14:0] sel_next;
    logic [3:0]  odd_segments;

    assign tap_base = (coarse > LAST_TAP) ? LAST_TAP : coarse;
    assign weight   = (fine > 4'd9) ? 4'd9 : fine;
    assign base_odd = tap_base[0];

    // idle input: tap above, or tap below ahead of a carry down
    assign tap_below = (tap_base == LAST_TAP) || (point_down && weight == 4'd0 && tap_base != 5'd0);

    // a mux input is tap 2 * pair (even) or 2 * pair + 1 (odd)
    assign base_pair = tap_base[4:1];
    always_comb begin
        if (base_odd && !tap_below)
            next_pair = base_pair + 4'd1;
        else if (!base_odd && tap_below)
            next_pair = base_pair - 4'd1;
        else
            next_pair = base_pair;
    end
    assign sel_base  = 15'd1 << base_pair;
    assign sel_next  = 15'd1 << next_pair;

    assign sel_even     = base_odd ? sel_next : sel_base;
    assign sel_odd      = base_odd ? sel_base : sel_next;
    assign odd_segments = base_odd ? 4'd10 - weight : weight;

    always_comb begin
        // interpolator segments on the odd mux
        for (int i = 0; i < 10; i++)
            therm[i] = (4'(i) < odd_segments);

        // tails up to two taps beyond the pair
        for (int j = 0; j < 30; j++)
            en[j] = (6'(j) <= {1'b0, tap_base} + 6'd3);

        region = {tap_base >= 5'd22, tap_base >= 5'd20};
    end

endmodule

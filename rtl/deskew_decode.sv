// =============================================================================
// deskew_decode.sv             code to enable, select and thermometer pins
// =============================================================================

`timescale 1ns / 1ps

module deskew_decode (
    input  logic [4:0]  coarse,
    input  logic [3:0]  fine,
    input  logic [4:0]  other,
    output logic [29:0] en,
    output logic [14:0] sel_even,
    output logic [14:0] sel_odd,
    output logic [9:0]  therm,
    output logic [1:0]  region
);

    localparam logic [4:0] LAST_TAP = 5'd29;

    logic [4:0] weighted;
    logic [4:0] idle;
    logic [3:0] weight;
    logic [3:0] odd_segments;
    logic [4:0] highest;
    logic       weighted_odd;
    logic [3:0] weighted_pair;
    logic [3:0] idle_pair;

    assign weighted = (coarse > LAST_TAP) ? LAST_TAP : coarse;
    assign idle     = (other > LAST_TAP) ? LAST_TAP : other;
    assign weight   = (fine > 4'd9) ? 4'd9 : fine;
    assign highest  = (idle > weighted) ? idle : weighted;

    // mux input j is tap 2j (even) or 2j + 1 (odd)
    assign weighted_odd  = weighted[0];
    assign weighted_pair = weighted[4:1];
    assign idle_pair     = idle[4:1];

    // fine is the weight of the other mux, on tap coarse + 1
    assign odd_segments = weighted_odd ? 4'd10 - weight : weight;

    always_comb begin
        sel_even = 15'd0;
        sel_odd  = 15'd0;
        if (weighted_odd) begin
            sel_odd[weighted_pair] = 1'b1;
            sel_even[idle_pair]    = 1'b1;
        end else begin
            sel_even[weighted_pair] = 1'b1;
            sel_odd[idle_pair]      = 1'b1;
        end

        for (int i = 0; i < 10; i++)
            therm[i] = (4'(i) < odd_segments);

        // tails up to two taps beyond the highest selected tap
        for (int j = 0; j < 30; j++)
            en[j] = (6'(j) <= {1'b0, highest} + 6'd2);

        region = {weighted >= 5'd22, weighted >= 5'd20};
    end

endmodule

// =============================================================================
// deskew_checks.sv             assertions on the code and its pins
// =============================================================================

`timescale 1ns / 1ps

`ifndef SYNTHESIS

module deskew_checks (
    input  logic        lclk,
    input  logic        rst_n,
    input  logic [2:0]  latency,
    input  logic [4:0]  coarse,
    input  logic [3:0]  fine,
    input  logic        point_down,
    input  logic [29:0] en,
    input  logic [14:0] sel_even,
    input  logic [14:0] sel_odd,
    input  logic [9:0]  therm,
    input  logic [1:0]  region
);

    int unsigned failures = 0;

    logic [29:0] en_decoded;
    logic [14:0] sel_even_decoded;
    logic [14:0] sel_odd_decoded;
    logic [9:0]  therm_decoded;
    logic [1:0]  region_decoded;

    logic        armed;
    logic [1:0]  out_of_reset;
    logic [8:0]  code_before;
    logic [14:0] sel_even_before;
    logic [14:0] sel_odd_before;
    logic [9:0]  therm_before;
    int unsigned since_shift;

    int          odd_weight;
    int          odd_weight_before;
    logic        shift;
    logic        tap_even_on;
    logic        tap_odd_on;

    deskew_decode reference (
        .coarse     (coarse),
        .fine       (fine),
        .point_down (point_down),
        .en         (en_decoded),
        .sel_even   (sel_even_decoded),
        .sel_odd    (sel_odd_decoded),
        .therm      (therm_decoded),
        .region     (region_decoded)
    );

    task automatic fail(input string message);
        failures++;
        $error("%0t: %s (code %0d.%0d)", $time, message, coarse, fine);
    endtask

    always_comb begin
        odd_weight        = $countones(therm);
        odd_weight_before = $countones(therm_before);
        shift             = {coarse, fine} != code_before;
        tap_even_on       = 1'b0;
        tap_odd_on        = 1'b0;
        for (int j = 0; j < 15; j++) begin
            if (sel_even[j] && en[2 * j])     tap_even_on = 1'b1;
            if (sel_odd[j]  && en[2 * j + 1]) tap_odd_on  = 1'b1;
        end
    end

    // Checks start after the first edge and the first reset, so the state
    // at time zero (unknown in Icarus, zero in Verilator) is not flagged.
    always @(posedge lclk) armed <= 1'b1;

    always @(posedge lclk) if (armed && !$isunknown(out_of_reset)) begin
        // state checks, every cycle
        if (coarse > 5'd29 || fine > 4'd9 || (coarse == 5'd29 && fine != 4'd0))
            fail("code out of range");
        if ({en, sel_even, sel_odd, therm, region} !==
            {en_decoded, sel_even_decoded, sel_odd_decoded, therm_decoded, region_decoded})
            fail("pins differ from the decoded code");
        if (!$onehot(sel_even) || !$onehot(sel_odd))
            fail("mux select not one-hot");
        if ((therm & (therm + 10'd1)) != 10'd0)
            fail("therm not a thermometer");
        if (!tap_even_on || !tap_odd_on)
            fail("selected tap not enabled");

        // transition checks, against the previous cycle
        if (out_of_reset == 2'd2) begin
            if (shift && since_shift < latency)
                fail($sformatf("shift %0d cycles after the last", since_shift));
            if ((sel_even != sel_even_before || sel_odd != sel_odd_before) &&
                therm != therm_before)
                fail("select and weight change on one edge");
            if (sel_odd != sel_odd_before && (odd_weight != 0 || odd_weight_before != 0))
                fail("odd select moved while it carries weight");
            if (sel_even != sel_even_before && (odd_weight != 10 || odd_weight_before != 10))
                fail("even select moved while it carries weight");
        end
    end

    // history; the preset load after reset counts as the first shift
    always_ff @(posedge lclk or negedge rst_n) begin
        if (!rst_n) begin
            out_of_reset <= 2'd0;
            since_shift  <= 0;
        end else begin
            out_of_reset <= (out_of_reset == 2'd2) ? out_of_reset : out_of_reset + 2'd1;
            since_shift  <= (shift || out_of_reset != 2'd2) ? 1 : since_shift + 1;
        end
    end

    always_ff @(posedge lclk) begin
        code_before     <= {coarse, fine};
        sel_even_before <= sel_even;
        sel_odd_before  <= sel_odd;
        therm_before    <= therm;
    end

endmodule

`endif

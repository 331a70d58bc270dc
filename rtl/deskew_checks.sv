// =============================================================================
// deskew_checks.sv             assertions on the code and its pins
// =============================================================================

`timescale 1ns / 1ps

`ifndef SYNTHESIS

module deskew_checks (
    input  logic        lclk,
    input  logic        rst_n,
    input  logic        tracking,
    input  logic        vote_start,
    input  logic        lock,
    input  logic        roaming,
    input  logic [8:0]  pair_low,
    input  logic [8:0]  pair_high,
    input  logic [4:0]  coarse,
    input  logic [3:0]  fine,
    input  logic [4:0]  other,
    input  logic [29:0] en,
    input  logic [14:0] sel_even,
    input  logic [14:0] sel_odd,
    input  logic [9:0]  therm,
    input  logic [1:0]  region
);

    localparam int REPORTS = 20;

    // kinds of check
    localparam logic [3:0] CHECK_RANGE         = 4'd0;
    localparam logic [3:0] CHECK_IDLE          = 4'd1;
    localparam logic [3:0] CHECK_PAIR          = 4'd2;
    localparam logic [3:0] CHECK_PINS          = 4'd3;
    localparam logic [3:0] CHECK_ONEHOT        = 4'd4;
    localparam logic [3:0] CHECK_THERM         = 4'd5;
    localparam logic [3:0] CHECK_TAIL          = 4'd6;
    localparam logic [3:0] CHECK_REGION        = 4'd7;
    localparam logic [3:0] CHECK_SELECT_WEIGHT = 4'd8;
    localparam logic [3:0] CHECK_ODD_SELECT    = 4'd9;
    localparam logic [3:0] CHECK_EVEN_SELECT   = 4'd10;
    localparam logic [3:0] CHECK_SPACING       = 4'd11;
    localparam logic [3:0] CHECK_STEP          = 4'd12;

    // failures, and one bit for each kind of check that failed; both are
    // read by benches only
    int unsigned failures = 0;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [12:0] caught   = 13'd0;
    /* verilator lint_on UNUSEDSIGNAL */

    // Loop latency in lclk edges as the bench states it, by +loop_latency or
    // by writing this variable; the logic's own measured L is not used.
    int unsigned loop_latency = 0;

    initial void'($value$plusargs("loop_latency=%d", loop_latency));

    logic [29:0] en_decoded;
    logic [14:0] sel_even_decoded;
    logic [14:0] sel_odd_decoded;
    logic [9:0]  therm_decoded;
    logic [1:0]  region_decoded;

    logic        armed;
    logic [1:0]  out_of_reset;
    logic [8:0]  code_before;
    logic [4:0]  coarse_before;
    logic [3:0]  fine_before;
    logic [14:0] sel_even_before;
    logic [14:0] sel_odd_before;
    logic [9:0]  therm_before;
    logic        tracking_before;
    int unsigned since_shift;
    int unsigned shift_distance;

    int          code_now;
    int          code_then;
    int          odd_weight;
    int          odd_weight_before;
    int          even_tap;
    int          odd_tap;
    int          weighted_tap;
    logic        shift;
    logic        tails_ok;

    deskew_decode reference (
        .coarse   (coarse),
        .fine     (fine),
        .other    (other),
        .en       (en_decoded),
        .sel_even (sel_even_decoded),
        .sel_odd  (sel_odd_decoded),
        .therm    (therm_decoded),
        .region   (region_decoded)
    );

    task automatic fail(input logic [3:0] kind, input string message);
        failures++;
        caught[kind] = 1'b1;
        if (failures <= REPORTS)
            $display("check error: %0t: %s (code %0d.%0d, other %0d)", $time, message, coarse, fine, other);
    endtask

    assign coarse_before = code_before[8:4];
    assign fine_before   = code_before[3:0];

    // taps read back from the pins alone
    always_comb begin
        odd_weight        = $countones(therm);
        odd_weight_before = $countones(therm_before);
        code_now          = 10 * int'(coarse) + int'(fine);
        code_then         = 10 * int'(coarse_before) + int'(fine_before);
        shift             = {coarse, fine} != code_before;
        shift_distance    = shift ? 1 : since_shift + 1;
        even_tap          = -1;
        odd_tap           = -1;
        for (int j = 0; j < 15; j++) begin
            if (sel_even[j]) even_tap = 2 * j;
            if (sel_odd[j])  odd_tap  = 2 * j + 1;
        end
        tails_ok = 1'b1;
        for (int j = 0; j < 30; j++) begin
            if (odd_weight < 10 && j <= even_tap && !en[j]) tails_ok = 1'b0;
            if (odd_weight > 0  && j <= odd_tap  && !en[j]) tails_ok = 1'b0;
        end
        if (odd_weight == 0)       weighted_tap = even_tap;
        else if (odd_weight == 10) weighted_tap = odd_tap;
        else                       weighted_tap = (even_tap < odd_tap) ? even_tap : odd_tap;
    end

    // Checks start after the first edge, so the state at time zero (unknown
    // in Icarus, zero in Verilator) is not flagged.
    always @(posedge lclk) armed <= 1'b1;

    always @(posedge lclk) if (armed && !$isunknown(out_of_reset) && out_of_reset != 2'd0) begin
        // code
        if (coarse > 5'd29 || fine > 4'd9 || (coarse == 5'd29 && fine != 4'd0))
            fail(CHECK_RANGE, "code out of range");
        if (other > 5'd29 || other[0] == coarse[0] || (fine != 4'd0 && other != coarse + 5'd1))
            fail(CHECK_IDLE, "idle tap out of place");
        if (lock && !roaming && ({coarse, fine} != pair_low && {coarse, fine} != pair_high))
            fail(CHECK_PAIR, "code left the locked pair");

        // pins
        if ({en, sel_even, sel_odd, therm, region} !==
            {en_decoded, sel_even_decoded, sel_odd_decoded, therm_decoded, region_decoded})
            fail(CHECK_PINS, "pins differ from the decoded code");
        if (!$onehot(sel_even) || !$onehot(sel_odd))
            fail(CHECK_ONEHOT, "mux select not one-hot");
        if ((therm & (therm + 10'd1)) != 10'd0)
            fail(CHECK_THERM, "therm not a thermometer");
        if (!tails_ok)
            fail(CHECK_TAIL, "tap with weight has a tail off");
        if (region != {weighted_tap >= 22, weighted_tap >= 20})
            fail(CHECK_REGION, "region does not follow the weighted tap");

        // edges, against the pins before the last edge
        if (out_of_reset == 2'd2) begin
            if ((sel_even != sel_even_before || sel_odd != sel_odd_before) && therm != therm_before)
                fail(CHECK_SELECT_WEIGHT, "select and weight change on one edge");
            if (sel_odd != sel_odd_before && (odd_weight != 0 || odd_weight_before != 0))
                fail(CHECK_ODD_SELECT, "odd select moved while it carries weight");
            if (sel_even != sel_even_before && (odd_weight != 10 || odd_weight_before != 10))
                fail(CHECK_EVEN_SELECT, "even select moved while it carries weight");
            // A sample read L edges after a shift is the first that reflects it.
            if (tracking && vote_start && loop_latency == 0)
                fail(CHECK_SPACING, "vote taken with no loop latency from the bench");
            else if (tracking && vote_start && shift_distance < loop_latency)
                fail(CHECK_SPACING, $sformatf("vote sampled %0d edges after the last shift, L is %0d",
                                              shift_distance, loop_latency));
            if (tracking_before && shift && (code_now - code_then > 1 || code_then - code_now > 1))
                fail(CHECK_STEP, "tracking shift of more than one step");
        end
    end

    // history, from the first edge after reset
    always_ff @(posedge lclk or negedge rst_n) begin
        if (!rst_n) begin
            out_of_reset <= 2'd0;
            since_shift  <= 0;
        end else begin
            out_of_reset <= (out_of_reset == 2'd2) ? out_of_reset : out_of_reset + 2'd1;
            since_shift  <= shift ? 1 : since_shift + 1;
        end
    end

    always_ff @(posedge lclk) begin
        code_before     <= {coarse, fine};
        sel_even_before <= sel_even;
        sel_odd_before  <= sel_odd;
        therm_before    <= therm;
        tracking_before <= tracking;
    end

endmodule

`endif

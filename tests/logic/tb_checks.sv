// =============================================================================
// tb_checks.sv                 deliberate violations of the logic's assertions
// =============================================================================

`timescale 1ns / 1ps

module tb_checks;

    logic        lclk = 1'b0;
    logic        rst_n;
    logic        tracking = 1'b0;
    logic        vote_start = 1'b0;
    logic        lock = 1'b0;
    logic        roaming = 1'b0;
    logic [8:0]  pair_low = 9'd0;
    logic [8:0]  pair_high = 9'd0;
    logic [4:0]  coarse;
    logic [3:0]  fine;
    logic [4:0]  other;
    logic [29:0] en;
    logic [14:0] sel_even;
    logic [14:0] sel_odd;
    logic [9:0]  therm;
    logic [1:0]  region;
    logic [29:0] en_decoded;
    logic [14:0] sel_even_decoded;
    logic [14:0] sel_odd_decoded;
    logic [9:0]  therm_decoded;
    logic [1:0]  region_decoded;

    string       case_name;
    int          failures = 0;

    always #5 lclk = ~lclk;

    deskew_decode decode (
        .coarse   (coarse),
        .fine     (fine),
        .other    (other),
        .en       (en_decoded),
        .sel_even (sel_even_decoded),
        .sel_odd  (sel_odd_decoded),
        .therm    (therm_decoded),
        .region   (region_decoded)
    );

    deskew_checks checks (
        .lclk      (lclk),
        .rst_n     (rst_n),
        .tracking   (tracking),
        .vote_start (vote_start),
        .lock       (lock),
        .roaming    (roaming),
        .pair_low  (pair_low),
        .pair_high (pair_high),
        .coarse    (coarse),
        .fine      (fine),
        .other     (other),
        .en        (en),
        .sel_even  (sel_even),
        .sel_odd   (sel_odd),
        .therm     (therm),
        .region    (region)
    );

    // Registered state and pins change together after an edge, as in the logic.
    task automatic apply(input int code, input int idle, input int cycles);
        @(posedge lclk);
        #1;
        coarse = 5'(code / 10);
        fine   = 4'(code % 10);
        other  = 5'(idle);
        #0.1;
        {en, sel_even, sel_odd, therm, region} =
            {en_decoded, sel_even_decoded, sel_odd_decoded, therm_decoded, region_decoded};
        repeat (cycles - 1) @(posedge lclk);
    endtask

    // A planted fault must trip its own check; a clean sequence none.
    task automatic expect_caught(input int kind);
        repeat (3) @(posedge lclk);
        #1;
        $display("assertion_failures = %0d", checks.failures);
        $display("caught = %b", checks.caught);
        if (kind < 0 ? checks.failures != 0 : !checks.caught[kind]) begin
            failures++;
            $display("check failed: %s", kind < 0 ? "clean sequence flagged" : "planted fault not caught");
        end
    endtask

    // first sample of a vote on the next edge
    task automatic vote();
        vote_start = 1'b1;
        @(posedge lclk);
        #1 vote_start = 1'b0;
    endtask

    // start code loaded in reset, where no check runs
    task automatic start(input int code, input int idle);
        rst_n = 1'b0;
        apply(code, idle, 3);
        #2 rst_n = 1'b1;
        apply(code, idle, 5);
    endtask

    initial begin
        if (!$value$plusargs("case=%s", case_name))
            case_name = "none";
        checks.loop_latency = (case_name == "checks_no_latency") ? 0 : 3;

        if (case_name == "checks_clean") begin
            start(120, 13);
            // scan moves of three taps: select, then weight
            apply(120, 15, 2);
            apply(150, 12, 2);
            apply(150, 18, 2);
            apply(180, 15, 2);
            apply(180, 19, 1);
            // tracking: fine steps, carry down, carry up, all L apart, and a
            // vote sampled L after a shift
            tracking = 1'b1;
            apply(181, 19, 3);
            vote();
            apply(182, 19, 3);
            apply(181, 19, 3);
            apply(180, 19, 3);
            apply(180, 17, 1);
            apply(179, 18, 3);
            apply(180, 17, 1);
            apply(180, 19, 3);
            // lock on the pair 180, 181
            pair_low  = {5'd18, 4'd0};
            pair_high = {5'd18, 4'd1};
            lock      = 1'b1;
            apply(180, 19, 3);
            apply(181, 19, 3);
            // out of the pair, one step a decision, with lock held
            roaming   = 1'b1;
            apply(182, 19, 3);
            roaming   = 1'b0;
            lock      = 1'b0;
            // a shift sooner than L outside tracking is exempt
            tracking = 1'b0;
            apply(181, 19, 1);
            apply(182, 19, 1);
            expect_caught(-1);
        end else if (case_name == "checks_carry_one_edge") begin
            // select moved with the weight
            start(129, 13);
            apply(130, 14, 5);
            expect_caught(checks.CHECK_SELECT_WEIGHT);
        end else if (case_name == "checks_carry_wrong_order") begin
            // carry down that moves the weight before the select
            start(130, 14);
            apply(129, 13, 1);
            expect_caught(checks.CHECK_EVEN_SELECT);
        end else if (case_name == "checks_weighted_select") begin
            // idle mux moved while it still carries weight
            start(125, 13);
            @(posedge lclk);
            #1 sel_odd = 15'h0080;
            expect_caught(checks.CHECK_ODD_SELECT);
        end else if (case_name == "checks_spacing") begin
            // a vote sampled two edges after its shift, with L = 3
            start(128, 13);
            tracking = 1'b1;
            apply(129, 13, 2);
            vote();
            expect_caught(checks.CHECK_SPACING);
        end else if (case_name == "checks_no_latency") begin
            // a vote with no latency from the bench
            start(128, 13);
            tracking = 1'b1;
            apply(129, 13, 4);
            vote();
            expect_caught(checks.CHECK_SPACING);
        end else if (case_name == "checks_step") begin
            start(125, 13);
            tracking = 1'b1;
            apply(127, 13, 4);
            expect_caught(checks.CHECK_STEP);
        end else if (case_name == "checks_range") begin
            start(290, 28);
            apply(291, 28, 5);
            expect_caught(checks.CHECK_RANGE);
        end else if (case_name == "checks_idle_tap") begin
            start(125, 13);
            @(posedge lclk);
            #1 other = 5'd15;
            expect_caught(checks.CHECK_IDLE);
        end else if (case_name == "checks_tail") begin
            start(125, 13);
            @(posedge lclk);
            #1 en[12] = 1'b0;
            expect_caught(checks.CHECK_TAIL);
        end else if (case_name == "checks_region") begin
            start(215, 22);
            @(posedge lclk);
            #1 region = 2'b00;
            expect_caught(checks.CHECK_REGION);
        end else if (case_name == "checks_pins") begin
            start(129, 13);
            @(posedge lclk);
            #1 therm = 10'h0ff;
            expect_caught(checks.CHECK_PINS);
        end else if (case_name == "checks_onehot") begin
            start(120, 13);
            @(posedge lclk);
            #1 sel_even = 15'h0041;
            expect_caught(checks.CHECK_ONEHOT);
        end else if (case_name == "checks_therm") begin
            start(120, 13);
            @(posedge lclk);
            #1 therm = 10'h002;
            expect_caught(checks.CHECK_THERM);
        end else if (case_name == "checks_pair") begin
            start(128, 13);
            pair_low  = {5'd12, 4'd8};
            pair_high = {5'd12, 4'd9};
            lock      = 1'b1;
            apply(127, 13, 5);
            expect_caught(checks.CHECK_PAIR);
        end else begin
            failures++;
            $display("check failed: unknown case %s", case_name);
        end

        $display("failures = %0d", failures);
        if (failures == 0) $display("PASS %s", case_name);
        else               $display("FAIL %s", case_name);
        $finish;
    end

endmodule

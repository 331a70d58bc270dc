// =============================================================================
// tb_checks.sv                 deliberate violations of the logic's assertions
// =============================================================================

`timescale 1ns / 1ps

module tb_checks;

    logic        lclk = 1'b0;
    logic        rst_n;
    logic [2:0]  latency = 3'd3;
    logic [4:0]  coarse;
    logic [3:0]  fine;
    logic        point_down;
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
        .coarse     (coarse),
        .fine       (fine),
        .point_down (point_down),
        .en         (en_decoded),
        .sel_even   (sel_even_decoded),
        .sel_odd    (sel_odd_decoded),
        .therm      (therm_decoded),
        .region     (region_decoded)
    );

    deskew_checks checks (
        .lclk       (lclk),
        .rst_n      (rst_n),
        .latency    (latency),
        .coarse     (coarse),
        .fine       (fine),
        .point_down (point_down),
        .en         (en),
        .sel_even   (sel_even),
        .sel_odd    (sel_odd),
        .therm      (therm),
        .region     (region)
    );

    // Registered state and pins change together after an edge, as in the logic.
    task automatic apply(input int code, input bit down, input int cycles);
        @(posedge lclk);
        #1;
        coarse     = 5'(code / 10);
        fine       = 4'(code % 10);
        point_down = down;
        #0.1;
        {en, sel_even, sel_odd, therm, region} =
            {en_decoded, sel_even_decoded, sel_odd_decoded, therm_decoded, region_decoded};
        repeat (cycles - 1) @(posedge lclk);
    endtask

    task automatic expect_failures(input bit planted);
        repeat (3) @(posedge lclk);
        #1;
        $display("assertion_failures = %0d", checks.failures);
        if (planted ? checks.failures == 0 : checks.failures != 0) begin
            failures++;
            $display("check failed: %s", planted ? "planted fault not caught" : "clean sequence flagged");
        end
    endtask

    initial begin
        if (!$value$plusargs("case=%s", case_name))
            case_name = "none";

        rst_n      = 1'b0;
        coarse     = 5'd12;
        fine       = 4'd8;
        point_down = 1'b0;
        #0.1;
        {en, sel_even, sel_odd, therm, region} =
            {en_decoded, sel_even_decoded, sel_odd_decoded, therm_decoded, region_decoded};
        apply(128, 1'b0, 3);
        #2 rst_n = 1'b1;
        apply(128, 1'b0, 5);

        if (case_name == "checks_clean") begin
            // fine step, carry up in two cycles, carry down in two cycles
            apply(129, 1'b0, 5);
            apply(130, 1'b1, 1);
            apply(130, 1'b0, 5);
            apply(130, 1'b1, 1);
            apply(129, 1'b0, 5);
            expect_failures(1'b0);
        end else if (case_name == "checks_carry_one_edge") begin
            // select moved with the weight
            apply(129, 1'b0, 5);
            apply(130, 1'b0, 5);
            expect_failures(1'b1);
        end else if (case_name == "checks_carry_wrong_order") begin
            // carry down that moves the weight before the select
            apply(130, 1'b0, 5);
            apply(129, 1'b0, 1);
            expect_failures(1'b1);
        end else if (case_name == "checks_spacing") begin
            apply(129, 1'b0, 2);
            apply(128, 1'b0, 5);
            expect_failures(1'b1);
        end else if (case_name == "checks_range") begin
            apply(291, 1'b0, 5);
            expect_failures(1'b1);
        end else if (case_name == "checks_pins") begin
            apply(129, 1'b0, 1);
            therm = 10'h0ff;
            repeat (4) @(posedge lclk);
            expect_failures(1'b1);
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

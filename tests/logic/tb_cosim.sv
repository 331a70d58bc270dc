// =============================================================================
// tb_cosim.sv                  d_cosim wrapper: bit order and preset pins
// =============================================================================

`timescale 1ns / 1ps

module tb_cosim;

    logic        lclk = 1'b0;
    logic        rst_n = 1'b0;
    logic        early = 1'b0;
    logic        preset_enable = 1'b0;
    logic [4:0]  preset_coarse = 5'd0;
    logic [3:0]  preset_fine = 4'd0;
    logic [2:0]  preset_latency = 3'd3;
    logic [15:0] pins_in;
    logic [29:0] pins_en;
    logic [29:0] pins_sel;
    logic [23:0] pins_status;

    string       case_name;
    int          failures = 0;
    int          scan_edges = 0;
    int          rescans = 0;
    int          load_edges = 0;
    bit          left_scan = 1'b0;

    always #5 lclk = ~lclk;

    assign pins_in = {lclk, rst_n, early, preset_enable, preset_coarse, preset_fine, preset_latency};

    deskew_cosim wrapper (
        .pins_in     (pins_in),
        .pins_en     (pins_en),
        .pins_sel    (pins_sel),
        .pins_status (pins_status)
    );

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("check failed: %s", message);
        end
    endtask

    // detector crossing between codes 130 and 131, loop latency of three edges
    always @(negedge lclk)
        early <= 10 * pins_status[8:4] + pins_status[3:0] <= 130;

    always @(posedge lclk) begin
        if (wrapper.logic_core.state == 4'd3) scan_edges++;
        if (wrapper.logic_core.state != 4'd3) left_scan = 1'b1;
        else if (left_scan) rescans++;
    end

    // every output vector against the logic's own ports
    task automatic check_order();
        check(pins_en == wrapper.logic_core.en, "en out of order");
        check(pins_sel == {wrapper.logic_core.sel_even, wrapper.logic_core.sel_odd}, "sel out of order");
        check(pins_status == {wrapper.logic_core.therm, wrapper.logic_core.region, wrapper.logic_core.lock,
                              wrapper.logic_core.lost, wrapper.logic_core.cal_fail, wrapper.logic_core.coarse,
                              wrapper.logic_core.fine}, "status out of order");
    endtask

    initial begin
        if (!$value$plusargs("case=%s", case_name)) case_name = "none";

        if (case_name == "cosim_preset") begin
            preset_enable = 1'b1;
            preset_coarse = 5'd12;
            preset_fine   = 4'd7;
        end
        repeat (3) @(posedge lclk);
        #2 rst_n = 1'b1;
        scan_edges = 0;

        if (case_name == "cosim_preset") begin
            // the code and its idle tap in place on the first edge after the
            // reset synchroniser releases
            @(posedge wrapper.logic_core.rst_sync_n);
            while (!(pins_status[8:0] == {5'd12, 4'd7} && wrapper.logic_core.other == 5'd13) && load_edges < 12) begin
                @(posedge lclk);
                #1 load_edges++;
            end
            check(pins_status[8:0] == {5'd12, 4'd7} && wrapper.logic_core.other == 5'd13, "preset code not in place");
            check(load_edges == 1, $sformatf("preset code in place %0d edges after the release", load_edges));
            check(wrapper.logic_core.state == 4'd8 && wrapper.logic_core.preset_start, "not tracking from the preset");
            check(scan_edges <= 3 && rescans == 0, "calibration ran after a preset");
        end else if (case_name == "cosim_calibrate") begin
            repeat (12) @(posedge lclk);
            check(scan_edges >= 10, "no calibration with the preset pins off");
            check(!wrapper.logic_core.preset_start, "preset start without preset_enable");
        end else begin
            check(1'b0, {"unknown case ", case_name});
        end

        repeat (80) begin
            @(posedge lclk);
            #1 check_order();
        end
        check(pins_status[11], "no lock");
        check(10 * pins_status[8:4] + pins_status[3:0] == 130 || 10 * pins_status[8:4] + pins_status[3:0] == 131,
              "lock off the pair 130, 131");

        $display("failures = %0d", failures);
        if (failures == 0) $display("PASS %s", case_name);
        else               $display("FAIL %s", case_name);
        $finish;
    end

endmodule

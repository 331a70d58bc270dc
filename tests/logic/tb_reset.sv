// =============================================================================
// tb_reset.sv                  known outputs in and after reset, Icarus
// =============================================================================

`timescale 1ns / 1ps

module tb_reset;

    localparam real LCLK_NS = 10.0;

    logic        lclk = 1'b0;
    logic        clock_on = 1'b0;
    logic        rst_n;
    logic        early = 1'b0;
    logic [2:0]  reg_address = 3'd2;
    logic        reg_write = 1'b0;
    logic [15:0] reg_write_data = 16'd0;
    logic [15:0] reg_read_data;
    logic [29:0] en;
    logic [14:0] sel_even;
    logic [14:0] sel_odd;
    logic [9:0]  therm;
    logic [1:0]  region;
    logic        lock;
    logic        lost;
    logic        cal_fail;
    logic [4:0]  coarse;
    logic [3:0]  fine;

    int          unknown = 0;
    int          wrong = 0;
    int          samples = 0;
    int unsigned seed = 32'h1f2e_3d4c;

    always #(LCLK_NS / 2.0) if (clock_on) lclk = ~lclk;

    deskew_logic dut (
        .lclk           (lclk),
        .rst_n          (rst_n),
        .early          (early),
        .reg_address    (reg_address),
        .reg_write      (reg_write),
        .reg_write_data (reg_write_data),
        .reg_read_data  (reg_read_data),
        .preset_enable  (1'b0),
        .preset_coarse  (5'd0),
        .preset_fine    (4'd0),
        .preset_latency (3'd3),
        .en             (en),
        .sel_even       (sel_even),
        .sel_odd        (sel_odd),
        .therm          (therm),
        .region         (region),
        .lock           (lock),
        .lost           (lost),
        .cal_fail       (cal_fail),
        .coarse         (coarse),
        .fine           (fine)
    );

    // a detector that crosses between codes 110 and 111, read half a cycle
    // after each edge for a loop latency of three edges
    initial dut.checks.loop_latency = 3;

    always @(negedge lclk) begin
        seed  = seed ^ (seed << 13);
        seed  = seed ^ (seed >> 17);
        seed  = seed ^ (seed << 5);
        early = $isunknown({coarse, fine}) ? seed[0] : (10 * coarse + fine <= 110);
    end

    // -------------------------------------------------------------------------
    // Output checks
    // -------------------------------------------------------------------------

    task automatic count_unknown(input string when);
        logic [114:0] outputs;
        int           found;
        outputs = {reg_read_data, en, sel_even, sel_odd, therm, region, lock, lost, cal_fail, coarse, fine};
        found   = 0;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                found++;
        samples++;
        unknown += found;
        if (found != 0) $display("unknown output bits %s: %0d", when, found);
    endtask

    // every address, since the read data is decoded from it
    task automatic count_unknown_reads(input string when);
        for (int address = 0; address < 8; address++) begin
            reg_address = 3'(address);
            #0.1;
            count_unknown($sformatf("%s, address %0d", when, address));
        end
        reg_address = 3'd2;
        #0.1;
    endtask

    // pins of code (2, 0), idle odd mux on tap 3, and the reset status
    task automatic check_reset_values(input string when);
        if ({en, sel_even, sel_odd, therm, region, lock, lost, cal_fail, coarse, fine} !==
            {30'h0000_003f, 15'h0002, 15'h0002, 10'h000, 2'b00, 3'b000, 5'd2, 4'd0}) begin
            wrong++;
            $display("outputs not at their reset values %s", when);
        end
    endtask

    initial begin
        // asynchronous reset with the clock stopped, from the power-up state
        rst_n = 1'bx;
        #7 rst_n = 1'b0;
        #1;
        count_unknown_reads("in reset, clock stopped");
        check_reset_values("in reset, clock stopped");

        // clock started in reset, then released off the edge
        clock_on = 1'b1;
        repeat (5) @(posedge lclk);
        #1;
        count_unknown_reads("in reset, clock running");
        #2.3 rst_n = 1'b1;
        repeat (200) begin
            @(posedge lclk);
            #1;
            count_unknown("after release");
        end
        $display("lock_after_release = %0b", lock);

        // asynchronous reset in mid-run, 3.7 ns after an edge
        @(posedge lclk);
        #3.7 rst_n = 1'b0;
        #0.5;
        count_unknown_reads("in reset, mid-run");
        check_reset_values("in reset, mid-run");
        repeat (3) @(posedge lclk);
        #1;
        check_reset_values("in reset, clock running");
        #4.1 rst_n = 1'b1;
        repeat (200) begin
            @(posedge lclk);
            #1;
            count_unknown("after the second release");
        end

        // short reset pulse between two edges
        @(posedge lclk);
        #2.0 rst_n = 1'b0;
        #1.5 rst_n = 1'b1;
        #0.5;
        count_unknown_reads("after a short pulse");
        repeat (100) begin
            @(posedge lclk);
            #1;
            count_unknown("after the short pulse");
        end

        $display("samples = %0d", samples);
        $display("reset_value_errors = %0d", wrong);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule

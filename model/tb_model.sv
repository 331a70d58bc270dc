// =============================================================================
// tb_model.sv                  self-checking bench of the loop model
// =============================================================================

`timescale 1ns / 1fs

// The pins are driven with nonblocking assignments after an lclk edge, as the
// logic's registers drive them.
// verilator lint_off INITIALDLY

module tb_model;

    localparam real PERIOD_PS  = 625.0;
    localparam real F_PS       = 560.0;
    localparam real OFFSET_PS  = 3.0;
    localparam real LATENCY_PS = 250.0;
    localparam real PIN_PS     = 300.0;
    localparam real EXACT_PS   = 1.0e-6;
    localparam real GRID_PS    = 2.0e-3;
    localparam int  SAMPLES    = 2000;

    logic [29:0] en       = '1;
    logic [14:0] sel_even = '0;
    logic [14:0] sel_odd  = '0;
    logic [9:0]  therm    = '0;
    logic [1:0]  region   = 2'b00;
    wire         lclk;
    wire         early;

    deskew_model model (
        .en       (en),
        .sel_even (sel_even),
        .sel_odd  (sel_odd),
        .therm    (therm),
        .region   (region),
        .lclk     (lclk),
        .early    (early)
    );

    // -------------------------------------------------------------------------
    // Bookkeeping
    // -------------------------------------------------------------------------

    int checks   = 0;
    int failures = 0;

    task automatic check(input bit ok, input string name, input string detail);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    function automatic bit near(input real value, input real expected, input real tolerance);
        return (value - expected) <= tolerance && (expected - value) <= tolerance;
    endfunction

    task automatic check_near(input string name, input real value, input real expected, input real tolerance);
        check(near(value, expected, tolerance), name, $sformatf("%.6f, expected %.6f", value, expected));
    endtask

    // Under Verilator, $realtime * 1000.0 comes out in whole time units
    function automatic real now_ps();
        real now_ns;
        now_ns = $realtime;
        return now_ns * 1000.0;
    endfunction

    // -------------------------------------------------------------------------
    // Pins
    // -------------------------------------------------------------------------

    task automatic drive_taps(input int even_tap, input int odd_tap, input int odd_segments,
                              input logic [1:0] pins_region);
        sel_even <= (even_tap < 0) ? 15'd0 : 15'd1 << (even_tap / 2);
        sel_odd  <= (odd_tap < 0) ? 15'd0 : 15'd1 << (odd_tap / 2);
        therm    <= 10'((1 << odd_segments) - 1);
        region   <= pins_region;
    endtask

    // weight f / 10 on tap k + 1
    task automatic drive_code(input int k, input int f, input logic [1:0] pins_region);
        if (k % 2 == 0) drive_taps(k, k + 1, f, pins_region);
        else            drive_taps(k + 1, k, 10 - f, pins_region);
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge lclk);
    endtask

    // error at the detector for a loop delay, folded into +-T/2
    function automatic real folded(input real loop_ps, input real period);
        return loop_ps - period * $floor(loop_ps / period + 0.5);
    endfunction

    // added delay that puts the detector's error at target_ps
    task automatic set_error(input real target_ps);
        model.added_delay_ps = target_ps - folded(model.delay_ps + F_PS, PERIOD_PS);
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    task automatic known_delay(input string name, input int even_tap, input int odd_tap,
                               input int odd_segments, input logic [1:0] pins_region,
                               input real expected);
        @(posedge lclk);
        drive_taps(even_tap, odd_tap, odd_segments, pins_region);
        model.added_delay_ps = 0.0;
        cycles(2);
        check_near({name, " delay"}, model.delay_ps, expected, EXACT_PS);
        check_near({name, " error"}, model.phase_error_ps, folded(expected + F_PS, PERIOD_PS), EXACT_PS);
    endtask

    task automatic known_code(input int k, input int f, input logic [1:0] pins_region, input real expected);
        @(posedge lclk);
        drive_code(k, f, pins_region);
        model.added_delay_ps = 0.0;
        cycles(2);
        check_near($sformatf("code (%0d, %0d) delay", k, f), model.delay_ps, expected, EXACT_PS);
        check_near($sformatf("code (%0d, %0d) error", k, f), model.phase_error_ps,
                   folded(expected + F_PS, PERIOD_PS), EXACT_PS);
        if (k == 13 && f == 5) $display("delay_13_5_ps = %.3f", model.delay_ps);
    endtask

    task automatic test_lclk();
        real rise [0:4];
        real fall [0:4];
        longint count [0:4];
        for (int j = 0; j < 5; j++) begin
            @(posedge lclk);
            rise[j]  = now_ps();
            count[j] = model.input_cycles;
            @(negedge lclk);
            fall[j]  = now_ps();
        end
        for (int j = 0; j < 5; j++) begin
            check_near($sformatf("lclk rise %0d", j), rise[j], j * 16 * PERIOD_PS + LATENCY_PS, GRID_PS);
            check_near($sformatf("lclk fall %0d", j), fall[j], (j * 16 + 8) * PERIOD_PS + LATENCY_PS, GRID_PS);
            check(count[j] == 16 * j + 1, $sformatf("input cycles at lclk %0d", j),
                  $sformatf("%0d, expected %0d", count[j], 16 * j + 1));
        end
        $display("lclk_period_ps = %.3f", rise[4] - rise[3]);
    endtask

    task automatic test_delays();
        known_code(13, 0, 2'b00, 570.0);
        known_code(13, 3, 2'b00, 581.6);
        known_code(13, 5, 2'b00, 588.0);
        known_code(13, 10, 2'b00, 610.0);
        known_code(12, 3, 2'b00, 541.6);
        known_code(20, 0, 2'b01, 902.5);
        known_code(20, 5, 2'b01, 942.5);
        known_code(20, 10, 2'b01, 982.5);
        known_code(24, 0, 2'b11, 1351.0);
        known_code(24, 5, 2'b11, 1403.8);
        known_code(24, 10, 2'b11, 1471.0);

        // three taps apart, in both orders
        known_delay("taps 2 and 5 at 0", 2, 5, 0, 2'b00, 130.0);
        known_delay("taps 2 and 5 at 4", 2, 5, 4, 2'b00, 175.6);
        known_delay("taps 2 and 5 at 10", 2, 5, 10, 2'b00, 250.0);
        known_delay("taps 6 and 3 at 4", 6, 3, 4, 2'b00, 236.0);
    endtask

    // The new pins act a pin delay after the lclk edge, and an fb edge keeps
    // the delay of the pins in effect when its input edge entered the line.
    task automatic test_pin_timing();
        real switch_ps;
        int  old_seen;
        int  new_seen;
        @(posedge lclk);
        drive_code(13, 0, 2'b00);
        cycles(2);

        @(posedge lclk);
        switch_ps = now_ps() + PIN_PS;
        drive_code(13, 10, 2'b00);
        #((PIN_PS - 0.001) / 1000.0);
        check_near("delay before the pin delay", model.delay_ps, 570.0, EXACT_PS);
        #(0.002 / 1000.0);
        check_near("delay after the pin delay", model.delay_ps, 610.0, EXACT_PS);

        old_seen = 0;
        new_seen = 0;
        repeat (8) begin
            @(model.fb_edges);
            if (model.fb_source_ps < switch_ps) begin
                old_seen++;
                check_near("fb edge from before the switch", model.phase_error_ps, -120.0, EXACT_PS);
            end else begin
                new_seen++;
                check_near("fb edge from after the switch", model.phase_error_ps, -80.0, EXACT_PS);
            end
        end
        check(old_seen > 0 && new_seen > 0, "fb edges on both sides of the switch",
              $sformatf("%0d before, %0d after", old_seen, new_seen));
    endtask

    task automatic test_detector_sign();
        real target [0:3] = '{-4.0, -2.0, 2.0, 4.0};
        bit  expected [0:3] = '{1'b1, 1'b0, 1'b0, 1'b0};
        @(posedge lclk);
        drive_code(13, 0, 2'b00);
        cycles(2);
        for (int i = 0; i < 4; i++) begin
            set_error(target[i]);
            cycles(2);
            check_near($sformatf("error set to %.1f ps", target[i]), model.phase_error_ps, target[i], EXACT_PS);
            check(early == expected[i], $sformatf("early at %.1f ps with a %.1f ps offset", target[i], OFFSET_PS),
                  $sformatf("%b, expected %b", early, expected[i]));
        end
    endtask

    task automatic test_fb_stop();
        longint edges;
        int     tails;
        real    added_late;

        // weighted tap off: fb stops and early holds
        @(posedge lclk);
        drive_code(13, 0, 2'b00);
        set_error(-4.0);
        cycles(2);
        check(early == 1'b1, "early before the stop", "not 1");
        added_late = 4.0 - folded(model.delay_ps + F_PS, PERIOD_PS);
        tails = model.tail_errors;
        @(posedge lclk);
        en[13] <= 1'b0;
        cycles(1);
        model.added_delay_ps = added_late;
        edges = model.fb_edges;
        cycles(2);
        check(model.fb_edges == edges, "fb stopped with tap 13 off",
              $sformatf("%0d fb edges", model.fb_edges - edges));
        check(!model.fb_live, "fb_live with tap 13 off", "still 1");
        check(early == 1'b1, "early held with fb stopped", "changed");
        @(posedge lclk);
        en[13] <= 1'b1;
        cycles(2);
        check(model.fb_edges > edges + 16, "fb restarts", "no new fb edges");
        check(early == 1'b0, "early after the restart", "still 1");
        check(model.tail_errors == tails + 4, "tail errors with tap 13 off",
              $sformatf("%0d, expected 4", model.tail_errors - tails));

        // a stage before the weighted tap
        @(posedge lclk);
        en[11] <= 1'b0;
        cycles(1);
        edges = model.fb_edges;
        @(posedge lclk);
        en[11] <= 1'b1;
        check(model.fb_edges == edges, "fb stopped with stage 11 off",
              $sformatf("%0d fb edges", model.fb_edges - edges));
        check(model.tail_errors == tails + 6, "tail errors with stage 11 off",
              $sformatf("%0d, expected 6", model.tail_errors - tails));

        // the idle mux's tap and a tap past both
        cycles(2);
        @(posedge lclk);
        en[14] <= 1'b0;
        en[20] <= 1'b0;
        cycles(1);
        edges = model.fb_edges;
        cycles(2);
        check(model.fb_edges >= edges + 16, "fb runs with idle tap 14 off", "fb stopped");
        check(model.tail_errors == tails + 6, "no tail error on an idle tap",
              $sformatf("%0d, expected 6", model.tail_errors - tails));
        @(posedge lclk);
        en <= '1;
        cycles(2);
    endtask

    task automatic test_period_step();
        real    step_ps;
        real    rise [0:1];
        longint count;
        @(posedge lclk);
        drive_code(13, 0, 2'b00);
        cycles(2);
        set_error(10.0);
        cycles(2);
        check_near("error before the step", model.phase_error_ps, 10.0, EXACT_PS);

        step_ps = now_ps() + 1000.0;
        model.step_period(650.0, step_ps);
        cycles(3);
        check(model.step_edge_ps >= step_ps && model.step_edge_ps < step_ps + PERIOD_PS,
              "first edge of the new period", $sformatf("at %.3f ps, step at %.3f ps", model.step_edge_ps, step_ps));
        check_near("error after the 25 ps period step", model.phase_error_ps, 10.0 - 2.0 * 25.0, EXACT_PS);
        $display("step_error_ps = %.3f", model.phase_error_ps);

        @(posedge lclk);
        rise[0] = now_ps();
        count = model.cycles_since(model.step_edge_ps);
        @(posedge lclk);
        rise[1] = now_ps();
        check_near("lclk period after the step", rise[1] - rise[0], 16.0 * 650.0, GRID_PS);
        check(count == longint'($floor((rise[0] - LATENCY_PS - model.step_edge_ps) / 650.0 + 0.5)),
              "input cycles since the step", $sformatf("%0d", count));
        check(model.cycles_since(rise[0]) == 16, "input cycles in one lclk period",
              $sformatf("%0d", model.cycles_since(rise[0])));

        model.set_period(PERIOD_PS);
        cycles(3);
    endtask

    task automatic test_modes();
        int     ones;
        longint first [0:2];
        real    fraction;

        @(posedge lclk);
        drive_code(13, 0, 2'b00);
        cycles(2);

        // stuck either way against the detector's sign
        set_error(-4.0);
        model.set_detector("stuck_low");
        cycles(2);
        ones = 0;
        repeat (4) begin @(posedge lclk); ones += early; end
        check(ones == 0, "stuck_low", $sformatf("early 1 in %0d of 4", ones));
        set_error(4.0);
        model.set_detector("stuck_high");
        cycles(2);
        ones = 0;
        repeat (4) begin @(posedge lclk); ones += early; end
        check(ones == 4, "stuck_high", $sformatf("early 1 in %0d of 4", ones));

        // fair coin, fb late, so the sign would give 0
        for (int run = 0; run < 3; run++) begin
            model.set_detector("coin");
            model.set_seed((run == 2) ? 32'd54321 : 32'd12345);
            first[run] = 0;
            ones = 0;
            for (int i = 0; i < SAMPLES; i++) begin
                @(model.fb_edges);
                ones += early;
                if (i < 64) first[run][i] = early;
            end
            fraction = real'(ones) / SAMPLES;
            if (run == 0) begin
                $display("coin_fraction = %.4f", fraction);
                check(fraction > 0.46 && fraction < 0.54, "coin fraction", $sformatf("%.4f", fraction));
            end
        end
        check(first[0] == first[1], "coin repeats with its seed", "differs");
        check(first[0] != first[2], "coin changes with the seed", "same bits");

        // gaussian noise of 5 ps rms, decision one sigma either side
        model.set_seed(32'd777);
        model.set_detector("noise", 5.0);
        set_error(5.0 - OFFSET_PS);
        cycles(1);
        ones = 0;
        repeat (SAMPLES) begin @(model.fb_edges); ones += early; end
        fraction = real'(ones) / SAMPLES;
        $display("noise_fraction_late = %.4f", fraction);
        check(fraction > 0.13 && fraction < 0.19, "noise at +1 sigma", $sformatf("%.4f, expected 0.16", fraction));
        set_error(-5.0 - OFFSET_PS);
        cycles(1);
        ones = 0;
        repeat (SAMPLES) begin @(model.fb_edges); ones += early; end
        fraction = real'(ones) / SAMPLES;
        $display("noise_fraction_early = %.4f", fraction);
        check(fraction > 0.81 && fraction < 0.87, "noise at -1 sigma", $sformatf("%.4f, expected 0.84", fraction));
        model.set_detector("normal");
    endtask

    // early read by a flop on lclk, as the logic's synchroniser reads it
    task automatic test_latency();
        int waited;
        @(posedge lclk);
        drive_code(13, 0, 2'b00);
        for (int extra = 0; extra <= 3; extra++) begin
            model.set_extra_latency(extra);
            set_error(-4.0);
            cycles(6);
            check(early == 1'b1, $sformatf("early before the flip, extra %0d", extra), "not 1");
            @(posedge lclk);
            set_error(4.0);
            waited = 0;
            do begin
                @(posedge lclk);
                waited++;
            end while (early == 1'b1 && waited < 10);
            check(waited == extra + 1, $sformatf("early latency with extra %0d", extra),
                  $sformatf("%0d lclk cycles, expected %0d", waited, extra + 1));
        end
        model.set_extra_latency(0);
    endtask

    task automatic test_errors();
        int glitches;
        int pins;

        @(posedge lclk);
        drive_code(12, 9, 2'b00);
        cycles(2);
        glitches = model.glitch_errors;
        pins     = model.pin_errors;

        // carry up in two edges: weight off the idle even mux, then move it
        @(posedge lclk);
        therm <= 10'h3ff;
        @(posedge lclk);
        sel_even <= 15'd1 << 7;
        @(posedge lclk);
        therm <= 10'h1ff;
        cycles(2);
        check(model.glitch_errors == glitches, "carry in two edges", "counted as a glitch");
        check_near("delay after the carry", model.delay_ps, 570.0 + 0.09 * 40.0, EXACT_PS);

        // select and weight on one edge, each mux, then both
        @(posedge lclk);
        sel_even <= 15'd1 << 8;
        therm    <= 10'h0ff;
        @(posedge lclk);
        sel_odd  <= 15'd1 << 7;
        therm    <= 10'h07f;
        @(posedge lclk);
        sel_even <= 15'd1 << 7;
        sel_odd  <= 15'd1 << 6;
        therm    <= 10'h1ff;
        cycles(2);
        check(model.glitch_errors == glitches + 4, "select and weight on one edge",
              $sformatf("%0d glitches, expected 4", model.glitch_errors - glitches));

        // weighted mux with no select, region without weights
        @(posedge lclk);
        sel_even <= '0;
        @(posedge lclk);
        sel_even <= 15'd1 << 7;
        region   <= 2'b10;
        @(posedge lclk);
        region   <= 2'b00;
        cycles(2);
        check(model.pin_errors == pins + 2, "pin errors",
              $sformatf("%0d, expected 2", model.pin_errors - pins));
        check(model.errors == model.tail_errors + model.glitch_errors + model.pin_errors,
              "error total", $sformatf("%0d", model.errors));
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    initial begin
        drive_code(13, 0, 2'b00);
        #(1.0e-6);
        if (!model.loaded) $fatal(1, "tb_model: no parameter file, run with +params=PATH");
        model.report_errors = 1'b0;

        test_lclk();
        test_delays();
        test_pin_timing();
        test_detector_sign();
        test_fb_stop();
        test_period_step();
        test_modes();
        test_latency();
        test_errors();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        if (failures > 0) $fatal(1, "tb_model: %0d of %0d checks failed", failures, checks);
        $display("PASS");
        $finish(0);
    end

endmodule

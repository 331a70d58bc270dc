// =============================================================================
// tb_logic.sv                  logic closed around the real-number model
// =============================================================================

`timescale 1ns / 1ps

module tb_logic;

    localparam logic [2:0] CONTROL = 3'd0;
    localparam logic [2:0] FORCE   = 3'd1;
    localparam logic [2:0] STATUS  = 3'd2;
    localparam logic [2:0] CODE    = 3'd3;

    localparam int STATE_IDLE  = 0;
    localparam int STATE_SCAN  = 3;
    localparam int STATE_TRACK = 8;
    localparam int STATE_FAIL  = 10;

    localparam int REASON_CROSSING = 1;
    localparam int REASON_DETECTOR = 3;

    logic        lclk;
    logic        model_early;
    logic        early;
    logic        rst_n = 1'b1;
    logic [2:0]  reg_address = STATUS;
    logic        reg_write = 1'b0;
    logic [15:0] reg_write_data = 16'd0;
    logic [15:0] reg_read_data;
    logic        preset_enable = 1'b0;
    logic [4:0]  preset_coarse = 5'd0;
    logic [3:0]  preset_fine = 4'd0;
    logic [2:0]  preset_latency = 3'd3;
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

    // the bench takes early over from the detector in the dead-band case
    logic        override = 1'b0;
    logic        override_value = 1'b0;

    assign early = override ? override_value : model_early;

    // With lookahead the model reads the pins that the logic will drive at the
    // next edge, which takes one lclk cycle out of the loop latency (L = 2).
    logic        lookahead = 1'b0;
    logic [29:0] model_en;
    logic [14:0] model_sel_even;
    logic [14:0] model_sel_odd;
    logic [9:0]  model_therm;
    logic [1:0]  model_region;

    assign {model_en, model_sel_even, model_sel_odd, model_therm, model_region} = lookahead ?
        {dut.en_next, dut.sel_even_next, dut.sel_odd_next, dut.therm_next, dut.region_next} :
        {en, sel_even, sel_odd, therm, region};

    deskew_model model (
        .en       (model_en),
        .sel_even (model_sel_even),
        .sel_odd  (model_sel_odd),
        .therm    (model_therm),
        .region   (model_region),
        .lclk     (lclk),
        .early    (model_early)
    );

    deskew_logic dut (
        .lclk           (lclk),
        .rst_n          (rst_n),
        .early          (early),
        .reg_address    (reg_address),
        .reg_write      (reg_write),
        .reg_write_data (reg_write_data),
        .reg_read_data  (reg_read_data),
        .preset_enable  (preset_enable),
        .preset_coarse  (preset_coarse),
        .preset_fine    (preset_fine),
        .preset_latency (preset_latency),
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

    // -------------------------------------------------------------------------
    // Bookkeeping
    // -------------------------------------------------------------------------

    string  case_name;
    string  label;
    bit     trace = 1'b0;
    int     failures = 0;
    int     cycle = 0;
    longint release_input = 0;
    longint lock_input = -1;
    int     lock_cycle = -1;
    bit     lock_seen = 1'b0;
    bit     lost_seen = 1'b0;
    bit     scan_seen = 1'b0;
    bit     track_seen = 1'b0;
    int     low_code = 1000;
    int     high_code = -1;
    int     lock_drops = 0;
    bit     lock_before = 1'b0;
    int     code_before = 0;
    int     same_way = 0;
    bit     last_up = 1'b0;
    int     same_way_at_lost = -1;
    bit     roaming_before = 1'b0;
    bit     exiting = 1'b0;
    int     exit_moves = 0;
    int     exit_moves_at_lost = -1;

    function automatic int code();
        return int'(coarse) * 10 + int'(fine);
    endfunction

    function automatic int status_state();
        return int'(reg_read_data[10:7]);
    endfunction

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("check failed: %s: %s (cycle %0d, code %0d)", label, message, cycle, code());
        end
    endtask

    // A listed miss is printed and counted apart from the failures; it stands
    // in signoff/pending.
    int misses = 0;

    task automatic miss(input bit condition, input string message);
        if (!condition) begin
            misses++;
            $display("listed miss: %s: %s (cycle %0d, code %0d)", label, message, cycle, code());
        end
    endtask

    task automatic figure(input string name, input real value);
        $display("%s_%s = %0g", label, name, value);
    endtask

    // status, lock and code range, read half a cycle after each edge
    always @(negedge lclk) begin
        cycle++;
        if (lock && !lock_seen) lock_cycle = cycle;
        if (lock) lock_seen = 1'b1;
        // moves from the one that leaves the pair until a new pair, through
        // the drop of lock on the third
        if (dut.tracker.roaming && !roaming_before) begin
            exit_moves = 0;
            exiting    = 1'b1;
        end
        if (code() != code_before && exiting) exit_moves++;
        if (lock && !dut.tracker.roaming) exiting = 1'b0;
        roaming_before = dut.tracker.roaming;
        if (code() != code_before) begin
            same_way    = (same_way > 0 && (code() > code_before) == last_up) ? same_way + 1 : 1;
            last_up     = code() > code_before;
            code_before = code();
        end
        if (lost && !lost_seen) begin
            same_way_at_lost   = same_way;
            exit_moves_at_lost = exit_moves;
        end
        if (lost) lost_seen = 1'b1;
        if (reg_address == STATUS && status_state() == STATE_SCAN) scan_seen = 1'b1;
        if (int'(dut.state) == STATE_TRACK) track_seen = 1'b1;
        if (lock_before && !lock) lock_drops++;
        lock_before = lock;
        if (code() < low_code)  low_code  = code();
        if (code() > high_code) high_code = code();
        if (trace)
            $display("trace %0d: state %0d code %0d other %0d early %0b lock %0b lost %0b cal_fail %0b",
                     cycle, dut.state, code(), dut.other, dut.early_sync, lock, lost, cal_fail);
    end

    always @(posedge lock) begin
        if (lock_input < 0) lock_input = model.input_cycles - release_input;
        if (!preset_enable) check(!dut.preset_start, "lock after a preset start with the port off");
    end

    task automatic clear_range();
        low_code   = 1000;
        high_code  = -1;
        lock_drops = 0;
    endtask

    // -------------------------------------------------------------------------
    // Expected lock from the model's parameters
    // -------------------------------------------------------------------------

    function automatic int region_index(input int tap);
        return (tap >= 22) ? 3 : (tap >= 20) ? 1 : 0;
    endfunction

    // d(k, f) with the region's offset, as the model evaluates the pins
    function automatic real line_delay(input int point);
        int  tap;
        int  step;
        int  r;
        tap  = point / 10;
        step = point % 10;
        r    = region_index(tap);
        if (step == 0) return model.tap_ps[tap] + model.region_offset_ps[r];
        return model.tap_ps[tap] + model.weight[r][step] * (model.tap_ps[tap + 1] - model.tap_ps[tap])
               + model.region_offset_ps[r];
    endfunction

    // fb less the reference edge before folding, without the added delay
    function automatic real loop_delay(input real point);
        int  low;
        real part;
        low  = int'($floor(point));
        part = point - real'(low);
        if (part == 0.0) return line_delay(low) + model.f_ps + model.pd_offset_ps;
        return (1.0 - part) * line_delay(low) + part * line_delay(low + 1) + model.f_ps + model.pd_offset_ps;
    endfunction

    function automatic bit early_at(input int point);
        real error;
        error = loop_delay(real'(point)) + model.added_delay_ps;
        error = error - model.period_ps * $floor(error / model.period_ps + 0.5);
        return error < 0.0;
    endfunction

    // lower code of the pair: the first code from tap 2 that reads early
    // with the code above reading late
    function automatic int expected_low();
        for (int point = 20; point < 290; point++)
            if (early_at(point) && !early_at(point + 1)) return point;
        return -1;
    endfunction

    // lower code of the first pair at or above a code, the crossing that the
    // loop tracks after a small move
    function automatic int pair_from(input int start);
        for (int point = start; point < 290; point++)
            if (early_at(point) && !early_at(point + 1)) return point;
        return -1;
    endfunction

    // added delay that puts N T at a point between codes, N T above it
    task automatic place_crossing(input real point);
        real delay;
        delay = loop_delay(point);
        model.added_delay_ps = model.period_ps * $ceil(delay / model.period_ps) - delay;
    endtask

    task automatic set_period(input real period);
        model.set_period(period);
        tick();
        tick();
    endtask

    // -------------------------------------------------------------------------
    // Reset, registers, waits
    // -------------------------------------------------------------------------

    task automatic reset_logic();
        tick();
        #2 rst_n = 1'b0;
        run(4);
        rst_n         = 1'b1;
        release_input = model.input_cycles;
        cycle         = 0;
        lock_input    = -1;
        lock_cycle    = -1;
        lock_seen     = 1'b0;
        lost_seen     = 1'b0;
        scan_seen     = 1'b0;
        track_seen    = 1'b0;
        clear_range();
    endtask

    task automatic write_register(input logic [2:0] address, input logic [15:0] data);
        tick();
        reg_address    = address;
        reg_write_data = data;
        reg_write      = 1'b1;
        tick();
        reg_write      = 1'b0;
        reg_address    = STATUS;
    endtask

    task automatic read_register(input logic [2:0] address, output logic [15:0] data);
        reg_address = address;
        #1;
        data        = reg_read_data;
        reg_address = STATUS;
        #1;
    endtask

    task automatic wait_lock_or_fail(input int limit);
        int count;
        count = 0;
        while (!lock && !cal_fail && count < limit) begin
            tick();
            count++;
        end
    endtask

    // one cycle, read after the monitor has seen the same edge
    task automatic tick();
        @(negedge lclk);
        #1;
    endtask

    task automatic run(input int cycles);
        repeat (cycles) tick();
    endtask

    // lock at the pair (expected, expected + 1), held over a window
    task automatic check_pair(input int expected, input int window, input string what);
        run(4);
        clear_range();
        run(window);
        check(lock && lock_drops == 0, {what, ": lock not held"});
        check(low_code == expected && high_code == expected + 1,
              $sformatf("%s: codes %0d to %0d, expected %0d and %0d", what, low_code, high_code,
                        expected, expected + 1));
    endtask

    // lock from reset at the natural 1.6 GHz crossing, before a case acts on it
    task automatic lock_natural(input string what, output int expected);
        set_period(625.0);
        model.added_delay_ps = 0.0;
        expected = expected_low();
        reset_logic();
        wait_lock_or_fail(200);
        check(lock, {what, ": no lock"});
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    // R4: early stuck at 1 or at 0 from reset, and stuck at 1 turning to 0
    // at every second edge of the scan
    task automatic case_stuck();
        logic [15:0] status;
        int runs;
        int failed_runs;
        int locked_runs;
        int switch_cycle;
        int detector_runs;
        detector_runs = 0;
        runs        = 0;
        failed_runs = 0;
        locked_runs = 0;
        for (int run_index = 0; run_index < 18; run_index++) begin
            switch_cycle = 2 * (run_index - 2);
            model.set_detector((run_index == 1) ? "stuck_low" : "stuck_high");
            reset_logic();
            if (run_index >= 2) begin
                run(switch_cycle);
                model.set_detector("stuck_low");
            end
            run(400);
            read_register(STATUS, status);
            runs++;
            if (cal_fail)  failed_runs++;
            if (lock_seen) locked_runs++;
            check(cal_fail && !lock_seen, $sformatf("run %0d: cal_fail %0b, lock seen %0b",
                                                    run_index, cal_fail, lock_seen));
            // A switch after the scan's first reads looks like a crossing,
            // which the latency pattern then rejects.
            check((status[13:12] == 2'(REASON_CROSSING) || status[13:12] == 2'(REASON_DETECTOR)) &&
                  status[10:7] == 4'(STATE_FAIL),
                  $sformatf("run %0d: reason %0d, state %0d", run_index, status[13:12], status[10:7]));
            if (status[13:12] == 2'(REASON_DETECTOR)) detector_runs++;
            check(code() == 20, "code not back at (2, 0)");
        end
        figure("runs", runs);
        figure("cal_fail_runs", failed_runs);
        figure("lock_runs", locked_runs);
        figure("detector_test_runs", detector_runs);
    endtask

    // R5: crossings at the first and last taps. Near tap 0 the next crossing
    // is the one to find; near tap 29 a long period leaves no crossing below;
    // a crossing near tap 0 with a still longer period has none in reach.
    task automatic case_ends();
        int   taps [9]   = '{0, 1, 2, 3, 26, 27, 28, 29, 0};
        bit   beyond [9] = '{0, 0, 0, 0, 0, 0, 0, 0, 1};
        int   tap;
        int   expected;
        real  point;
        real  span;
        string name;
        logic [15:0] status;
        for (int i = 0; i < 9; i++) begin
            tap   = taps[i];
            point = (tap == 29) ? 289.5 : 10.0 * tap + 0.5;
            name  = beyond[i] ? $sformatf("tap%0d_beyond", tap) : $sformatf("tap%0d", tap);
            if (beyond[i]) begin
                // N T at the point, (N + 1) T past tap 29
                span = loop_delay(290.0) - loop_delay(point);
                set_period(1.2 * span);
                place_crossing(point);
            end else if (tap < 20) begin
                set_period(625.0);
                place_crossing(point);
            end else begin
                // N = 1 with tap 2 late, so no lower crossing is in reach
                span = loop_delay(point) - loop_delay(20.0);
                set_period(1.5 * span);
                model.added_delay_ps = model.period_ps - loop_delay(point);
            end
            expected = expected_low();
            reset_logic();
            wait_lock_or_fail(400);
            read_register(STATUS, status);
            $display("%s_%s_period_ps = %0.1f", label, name, model.period_ps);
            $display("%s_%s_expected = %0d", label, name, expected);
            $display("%s_%s_lock_cycles = %0d", label, name, lock_input);
            $display("%s_%s_reason = %0d", label, name, status[13:12]);
            if (expected >= 0) begin
                check(lock && !cal_fail, $sformatf("%s: no lock", name));
                check_pair(expected, 100, name);
            end else begin
                check(cal_fail && !lock_seen && status[13:12] == 2'(REASON_CROSSING),
                      $sformatf("%s: no cal_fail for no crossing (reason %0d)", name, status[13:12]));
            end
        end
    endtask

    // R6, L2, P3: a fair-coin early never locks
    task automatic case_coin();
        int seeds;
        int failed_runs;
        int locked_runs;
        int reasons [4];
        logic [15:0] status;
        seeds       = 24;
        failed_runs = 0;
        locked_runs = 0;
        for (int i = 0; i < 4; i++) reasons[i] = 0;
        model.set_detector("coin");
        for (int seed = 1; seed <= seeds; seed++) begin
            model.set_seed(32'(seed) * 32'd2654435761);
            reset_logic();
            run(600);
            read_register(STATUS, status);
            if (cal_fail)  failed_runs++;
            if (lock_seen) locked_runs++;
            reasons[status[13:12]]++;
            check(cal_fail && !lock_seen, $sformatf("seed %0d: cal_fail %0b, lock seen %0b", seed, cal_fail, lock_seen));
        end
        figure("seeds", seeds);
        figure("cal_fail_runs", failed_runs);
        figure("lock_runs", locked_runs);
        figure("reason_crossing", reasons[1]);
        figure("reason_latency", reasons[2]);
        figure("reason_detector", reasons[3]);
    endtask

    // S1, P4 and the frequency sweep: lock from reset at the computed pair
    task automatic lock_at(input real frequency_hz, input string place, input int limit_input,
                           output longint cycles, output int expected);
        set_period(1.0e12 / frequency_hz);
        model.added_delay_ps = 0.0;
        // P4: the crossing below tap 2 sends the scan to the next one, the
        // latest that calibration can meet
        if (place == "worst") place_crossing(19.5);
        expected = expected_low();
        reset_logic();
        wait_lock_or_fail(200);
        cycles = lock_input;
        check(lock, $sformatf("%0.2f GHz: no lock", frequency_hz / 1.0e9));
        check(lock_input >= 0 && lock_input <= limit_input,
              $sformatf("%0.2f GHz: lock after %0d input cycles", frequency_hz / 1.0e9, lock_input));
        check_pair(expected, 100, $sformatf("%0.2f GHz", frequency_hz / 1.0e9));
    endtask

    // Lock from reset for the model bench, which judges the outcome: it goes
    // out as figures, and only the logic's own checks fail the case.
    task automatic lock_outcome(input real frequency_hz);
        int expected;
        bit locked;
        set_period(1.0e12 / frequency_hz);
        model.added_delay_ps = 0.0;
        expected = expected_low();
        reset_logic();
        wait_lock_or_fail(200);
        locked = lock;
        run(4);
        clear_range();
        run(100);
        figure("fin_ghz", frequency_hz / 1.0e9);
        figure("expected", expected);
        figure("locked", locked);
        figure("held", locked && lock && lock_drops == 0);
        figure("low_code", low_code);
        figure("high_code", high_code);
        figure("lock_cycles", real'(lock_input));
        figure("input_cycles_run", real'(model.input_cycles - release_input));
    endtask

    task automatic case_lock();
        real    frequency;
        string  place;
        longint cycles;
        int     expected;
        if (!$value$plusargs("fin_hz=%f", frequency)) frequency = 1.6e9;
        if ($test$plusargs("outcome")) begin
            lock_outcome(frequency);
            return;
        end
        if (!$value$plusargs("place=%s", place)) place = "natural";
        lock_at(frequency, place, 1024, cycles, expected);
        figure("fin_ghz", frequency / 1.0e9);
        figure("expected", expected);
        figure("lock_cycles", real'(cycles));
    endtask

    task automatic case_sweep();
        longint cycles;
        longint worst;
        real    frequency;
        int     expected;
        worst = 0;
        for (int tenth = 8; tenth <= 16; tenth++) begin
            frequency = real'(tenth) * 1.0e8;
            lock_at(frequency, "natural", 1024, cycles, expected);
            $display("%s_lock_cycles_%0dp%0dghz = %0d", label, tenth / 10, tenth % 10, cycles);
            $display("%s_expected_%0dp%0dghz = %0d", label, tenth / 10, tenth % 10, expected);
            if (cycles > worst) worst = cycles;
        end
        figure("lock_cycles_worst", real'(worst));
    endtask

    // no crossing in the line: every code early, then every code late
    task automatic case_no_crossing();
        real span;
        logic [15:0] status;
        for (int late = 0; late <= 1; late++) begin
            span = loop_delay(290.0) - loop_delay(20.0);
            set_period(2.5 * span);
            if (late == 0)
                model.added_delay_ps = 0.95 * model.period_ps - loop_delay(290.0);
            else
                model.added_delay_ps = 1.05 * model.period_ps - loop_delay(20.0);
            check(expected_low() < 0, "a crossing is in reach");
            reset_logic();
            run(300);
            read_register(STATUS, status);
            check(cal_fail && !lock_seen && status[13:12] == 2'(REASON_CROSSING),
                  $sformatf("%s: cal_fail %0b, lock seen %0b, reason %0d", late ? "late" : "early",
                            cal_fail, lock_seen, status[13:12]));
        end
        figure("runs", 2);
    endtask

    // L9: the pair is left on exactly the eighth unanimous outward vote in a
    // row. A split outward vote is held and not counted; an inward vote takes
    // one back, and the vote back into the upper code another.
    task automatic dead_band_run(input int split_vote, input int inward_vote, output int exit_cycle);
        int expected;
        int pair_high;
        int start;
        int vote;
        int count;
        override = 1'b0;
        set_period(625.0);
        model.added_delay_ps = 0.0;
        expected  = expected_low();
        pair_high = expected + 1;
        reset_logic();
        wait_lock_or_fail(200);
        check(lock && (code() == expected || code() == pair_high), "no lock before the dead-band run");

        // down votes until the lower code, then up votes into the upper one
        override       = 1'b1;
        override_value = 1'b0;
        count = 0;
        while (code() != expected && count < 60) begin tick(); count++; end
        run(2);
        override_value = 1'b1;
        count = 0;
        while (code() != pair_high && count < 60) begin tick(); count++; end
        check(code() == pair_high && lock, "upper code of the pair not reached in lock");

        // Raw early at edge e + 1 + i is sample s(e + 3 + i), vote i / 3 + 1,
        // while the votes are held and follow each other without a gap.
        start      = cycle;
        exit_cycle = -1;
        for (int i = 0; i < 120 && exit_cycle < 0; i++) begin
            vote           = i / 3 + 1;
            override_value = !((vote == split_vote && i % 3 == 1) || vote == inward_vote);
            tick();
            if (code() > pair_high) exit_cycle = cycle - start;
        end
        check(lock, "lock cleared on leaving the pair");
        check(code() == pair_high + 1, "the pair was not left upward");
        override = 1'b0;
    endtask

    task automatic case_dead_band();
        int exit_cycle;
        dead_band_run(0, 0, exit_cycle);
        figure("exit_edge", exit_cycle);
        check(exit_cycle == 26, $sformatf("left the pair %0d edges after entering, not at the eighth vote (26)",
                                         exit_cycle));
        // a split sixth vote is held without counting: out on the ninth
        dead_band_run(6, 0, exit_cycle);
        figure("exit_edge_split", exit_cycle);
        check(exit_cycle == 29, $sformatf("split sixth vote: left after %0d edges, not 29", exit_cycle));

        // The inward sixth vote moves to the lower code (edge 20) and the next
        // vote back up (edge 25), which leaves a net count of 3; four held
        // votes and the fifth leave at edge 42.
        dead_band_run(0, 6, exit_cycle);
        figure("exit_edge_inward", exit_cycle);
        check(exit_cycle == 42, $sformatf("inward sixth vote: left after %0d edges, not 42", exit_cycle));
    endtask

    // gaussian detector noise: lock held in two adjacent codes
    task automatic case_noise();
        real noise;
        int  expected;
        if (!$value$plusargs("noise_ps=%f", noise)) noise = 2.0;
        set_period(625.0);
        model.added_delay_ps = 0.0;
        expected = expected_low();
        model.set_detector("noise", noise);
        model.set_seed(32'd1234567);
        reset_logic();
        wait_lock_or_fail(400);
        check(lock, "no lock with detector noise");
        run(20);
        clear_range();
        run(4000);
        figure("noise_ps", noise);
        figure("expected", expected);
        figure("code_low", low_code);
        figure("code_high", high_code);
        figure("lock_drops", lock_drops);
        check(high_code - low_code <= 1 && lock && lock_drops == 0, "lock not held in two adjacent codes");
        check(low_code >= expected - 1 && high_code <= expected + 2, "pair more than one code from the crossing");
    endtask

    // A crossing on a scan position with noise reads either way there, and
    // the scan may end on that position or the next; the toggle taps lie a
    // stage outside either bracket, so every seed locks at the crossing. With
    // 3 ps of noise on steps of about 3.5 ps a majority reversal can lock one
    // code below the pair, which the dead band then moves, so the whole
    // window may reach two codes below the crossing and its second half must
    // hold the pair.
    task automatic case_noise_on_grid();
        logic [15:0] status;
        int          retried;
        int          seeds;
        int          point;
        point   = 110;
        seeds   = 8;
        retried = 0;
        set_period(625.0);
        place_crossing(real'(point));
        model.set_detector("noise", 3.0);
        for (int seed = 1; seed <= seeds; seed++) begin
            model.set_seed(32'(seed) * 32'd40503 + 32'd17);
            reset_logic();
            wait_lock_or_fail(600);
            read_register(STATUS, status);
            if (status[11]) retried++;
            check(lock, $sformatf("seed %0d: no lock (cal_fail %0b, reason %0d)", seed, cal_fail, status[13:12]));
            $display("%s_seed%0d_retried = %0d", label, seed, status[11]);
            $display("%s_seed%0d_lock_cycles = %0d", label, seed, lock_input);
            run(20);
            clear_range();
            run(500);
            $display("%s_seed%0d_code_low = %0d", label, seed, low_code);
            check(low_code >= point - 2 && high_code <= point + 1 && lock_drops == 0,
                  $sformatf("seed %0d: codes %0d to %0d around %0d", seed, low_code, high_code, point));
            clear_range();
            run(500);
            $display("%s_seed%0d_settled_low = %0d", label, seed, low_code);
            $display("%s_seed%0d_settled_high = %0d", label, seed, high_code);
            check(high_code - low_code <= 1 && low_code >= point - 1 && high_code <= point + 1 && lock_drops == 0,
                  $sformatf("seed %0d: settled codes %0d to %0d around %0d", seed, low_code, high_code, point));
        end
        figure("seeds", seeds);
        figure("retried_seeds", retried);
    endtask

    // Lost after forty moves from leaving the pair, cleared through STATUS
    // and by a restart. A 250 ps step is about 54 codes of 4.6 ps at typical.
    localparam real LOST_STEP_PS = 250.0;

    task automatic case_lost();
        logic [15:0] status;
        int          count;
        bit          lock_at_lost;
        set_period(625.0);
        model.added_delay_ps = 0.0;
        reset_logic();
        wait_lock_or_fail(200);
        check(lock && !lost, "no lock before the delay step");

        model.added_delay_ps = LOST_STEP_PS;
        count = 0;
        while (!lost && count < 800) begin
            tick();
            count++;
        end
        lock_at_lost = lock;
        figure("moves_to_lost", exit_moves_at_lost);
        figure("moves_in_a_row_at_lost", same_way_at_lost);
        check(lost && exit_moves_at_lost == 40,
              $sformatf("lost after %0d moves from leaving the pair, not 40", exit_moves_at_lost));
        check(!lock_at_lost, "lock not cleared before lost");
        read_register(STATUS, status);
        check(!status[15], "lost after forty moves read as a failed health count");

        // a run of moves is not a detector fault, so tracking relocks without
        // a calibration
        scan_seen = 1'b0;
        wait_lock_or_fail(800);
        check(lock && lost && !scan_seen, "no relock in tracking with lost held");
        write_register(STATUS, 16'h0005);
        run(2);
        check(lost, "lost cleared by a write of 0 to its bit");
        write_register(STATUS, 16'h0002);
        run(2);
        check(!lost && lock, "lost not cleared by writing 1 to its bit, or lock disturbed");

        // a restart clears it too
        model.added_delay_ps = 0.0;
        count = 0;
        while (!lost && count < 800) begin tick(); count++; end
        check(lost, "lost not set by the step back");
        write_register(CONTROL, 16'h0001);
        run(1);
        check(!lost, "lost not cleared by a restart");
        wait_lock_or_fail(200);
        check(lock, "no lock after the restart");
        read_register(STATUS, status);
        figure("status_after_restart", status);
    endtask

    // the code runs off either end of the line, the scan restarts and locks
    task automatic wrap_run(input bit top, output int wraps, output int lowest, output int highest);
        logic [15:0] status;
        int          count;
        int          expected;
        bit          lost_before;
        real         period;
        period = 625.0;
        set_period(period);
        model.added_delay_ps = 0.0;
        reset_logic();
        wait_lock_or_fail(200);
        check(lock, "no lock before the drift");

        // drift slower than tracking, so the code follows to the end
        clear_range();
        count = 0;
        read_register(STATUS, status);
        lost_before = lost;
        while (status[6:3] == 4'd0 && count < 20000) begin
            if (top) begin
                period += 0.25;
                model.set_period(period);
            end else begin
                model.added_delay_ps += 0.5;
            end
            lost_before = lost;
            tick();
            read_register(STATUS, status);
            count++;
        end
        lowest  = low_code;
        highest = high_code;
        wraps   = status[6:3];
        check(lost == lost_before, "lost changed by the wrap");
        check(wraps == 1, $sformatf("wrap count %0d after the end of the line", wraps));
        check(top ? highest == 290 : lowest == 0, "code did not reach the end");

        scan_seen = 1'b0;
        lock_seen = 1'b0;
        run(2);
        expected = expected_low();
        wait_lock_or_fail(200);
        check(scan_seen, "no scan after the wrap");
        check(lock, "no lock after the wrap");
        check_pair(expected, 100, top ? "after the top wrap" : "after the bottom wrap");
        read_register(STATUS, status);
        check(status[6:3] == 4'd1, "wrap counted more than once");
    endtask

    task automatic case_wrap();
        int wraps;
        int lowest;
        int highest;
        wrap_run(1'b0, wraps, lowest, highest);
        figure("bottom_wraps", wraps);
        figure("bottom_lowest_code", lowest);
        wrap_run(1'b1, wraps, lowest, highest);
        figure("top_wraps", wraps);
        figure("top_highest_code", highest);
        figure("top_period_ps", model.period_ps);
    endtask

    // period step of 50 / N ps from lock
    task automatic case_period_step();
        int  expected;
        int  after;
        int  window;
        int  settled;
        int  order;
        real period;
        real step;
        window = 1500;
        period = 625.0;
        lock_natural("before the step", expected);
        run(200);
        order = int'($floor((loop_delay(real'(expected) + 0.5)) / period + 0.5));
        step  = 50.0 / real'(order);
        model.set_period(period + step);
        tick();
        lost_seen = 1'b0;

        // A longer period moves the tracked crossing up. At fast the lock can
        // sit at N = 2 while the step opens a lower crossing at N = 1, which
        // the loop never reaches, so the pair is looked for from the old one.
        after     = pair_from(expected - 2);

        settled = -1;
        for (int i = 1; i <= window; i++) begin
            tick();
            if (code() != after && code() != after + 1) settled = -1;
            else if (settled < 0) settled = i;
        end
        figure("order", order);
        figure("step_ps", step);
        figure("pair_before", expected);
        figure("pair_after", after);
        figure("settle_cycles", settled);
        figure("settle_ns", real'(settled) * 16.0 * (period + step) / 1000.0);
        check(settled > 0, "code did not settle in the new pair");
        check(lock, "not locked after the step");
        check(!lost_seen, "lost set by the period step");
    endtask

    // force, vote lengths and enable
    task automatic force_run(input int start, input logic [15:0] control, input string what);
        logic [15:0] data;
        int          count;
        int          expected;
        expected = expected_low();
        write_register(FORCE, {4'd0, 3'd3, 4'(start % 10), 5'(start / 10)});
        scan_seen = 1'b0;
        lock_seen = 1'b0;
        write_register(CONTROL, control);
        count = 0;
        while (code() != start && count < 20) begin tick(); count++; end
        check(code() == start, {what, ": forced code not loaded"});
        // held on the write edge in tracking, then five moves at most
        check(count <= 5, $sformatf("%s: forced code loaded %0d edges after the CONTROL write", what, count));
        read_register(CODE, data);
        check(data[4:0] == 5'(start / 10) && data[8:5] == 4'(start % 10) && data[11:9] == 3'd3,
              $sformatf("%s: CODE reads %h", what, data));
        wait_lock_or_fail(400);
        check(!scan_seen, {what, ": calibration ran in force"});
        check(lock, {what, ": no lock from the forced code"});
        check_pair(expected, 100, what);
    endtask

    // A host writes FORCE on the first edge after the reset synchroniser
    // releases and CONTROL on the second. Edges count from the
    // release to the edge that puts the code and its idle tap in place.
    localparam int HOST_LOAD_EDGES = 5;

    function automatic bit loaded(input int target);
        return code() == target && int'(dut.other) == ((target / 10 == 29) ? 28 : target / 10 + 1)
               && int'(dut.state) == STATE_TRACK;
    endfunction

    task automatic host_load(input int target, output int edges);
        reset_logic();
        @(posedge dut.rst_sync_n);

        @(negedge lclk);
        reg_address    = FORCE;
        reg_write_data = {4'd0, 3'd3, 4'(target % 10), 5'(target / 10)};
        reg_write      = 1'b1;
        @(negedge lclk);
        reg_address    = CONTROL;
        reg_write_data = 16'h0003;
        @(negedge lclk);
        reg_write      = 1'b0;
        reg_address    = STATUS;

        edges = 2;
        while (!loaded(target) && edges < 20) begin
            @(negedge lclk);
            edges++;
        end
        check(loaded(target), $sformatf("host load of code %0d not in place", target));
    endtask

    task automatic case_force();
        logic [15:0] data;
        int          expected;
        int          edges;
        int          worst;
        int          worst_code;
        set_period(625.0);
        model.added_delay_ps = 0.0;
        expected = expected_low();
        reset_logic();
        wait_lock_or_fail(200);

        force_run(expected - 3, 16'h0003, "force below");
        read_register(FORCE, data);
        check(data == {4'd0, 3'd3, 4'((expected - 3) % 10), 5'((expected - 3) / 10)},
              $sformatf("FORCE reads %h", data));
        force_run(expected + 12, 16'h0003, "force above across a carry");
        force_run(expected - 12, 16'h0003, "force below across a carry");
        force_run(expected + 3, 16'h0007, "force with single-sample votes");
        force_run(expected - 3, 16'h000b, "force with five-sample votes");
        read_register(CONTROL, data);
        check(data == 16'h000b, $sformatf("CONTROL reads %h", data));

        // disabled: code (2, 0) held
        write_register(CONTROL, 16'h0000);
        run(10);
        clear_range();
        lock_seen = 1'b0;
        run(200);
        read_register(STATUS, data);
        check(low_code == 20 && high_code == 20 && !lock_seen && data[10:7] == 4'(STATE_IDLE),
              $sformatf("disabled: codes %0d to %0d, lock seen %0b, state %0d", low_code, high_code,
                        lock_seen, data[10:7]));

        // enabled again: calibration from the reset code
        write_register(CONTROL, 16'h0001);
        wait_lock_or_fail(200);
        check(lock, "no lock after enable");
        check_pair(expected, 100, "after enable");
        figure("expected", expected);

        // host load from reset to every code
        worst      = 0;
        worst_code = -1;
        for (int target = 0; target <= 290; target++) begin
            if (target / 10 == 29 && target != 290) continue;
            host_load(target, edges);
            if (target == 135) figure("host_load_edges_135", edges);
            if (edges > worst) begin
                worst      = edges;
                worst_code = target;
            end
        end
        figure("host_load_edges_worst", worst);
        figure("host_load_worst_code", worst_code);
        check(worst <= HOST_LOAD_EDGES, $sformatf("host load of code %0d took %0d edges, more than %0d",
                                                 worst_code, worst, HOST_LOAD_EDGES));
    endtask

    // preset port: the code in one edge after the synchroniser, L clamped to
    // 2 to 5, lock two decisions later from the pair
    int preset_glitches = 0;

    task automatic preset_run(input int target, input int latency_pin, input int placed,
                              input int latency, input string what, output int lock_edge);
        logic [15:0] data;
        int          edges;
        int          glitches_before;
        preset_enable  = 1'b1;
        preset_coarse  = 5'(target / 10);
        preset_fine    = 4'(target % 10);
        preset_latency = 3'(latency_pin);
        reset_logic();
        glitches_before = model.glitch_errors;

        // edges counted from the release of rst_n, the synchroniser's at 1 and 2
        @(posedge dut.rst_sync_n);
        @(posedge lclk);
        #1 edges = 3;
        check(loaded(placed), $sformatf("%s: code %0d, other %0d, state %0d at edge 3",
                                        what, code(), dut.other, dut.state));

        // The jump moves selects with their weights, which the model reports
        // as a glitch of each mux. Those two are expected on this edge only.
        check(model.glitch_errors - glitches_before <= 2,
              $sformatf("%s: %0d glitches at the preset edge", what, model.glitch_errors - glitches_before));
        preset_glitches += model.glitch_errors - glitches_before;
        read_register(CODE, data);
        check(data[11:9] == 3'(latency), $sformatf("%s: L reads %0d", what, data[11:9]));
        read_register(STATUS, data);
        check(data[14], {what, ": preset start not in STATUS"});
        scan_seen = 1'b0;
        while (!lock && edges < 45) begin
            @(posedge lclk);
            #1 edges++;
        end
        lock_edge = lock ? edges : -1;
        figure({what, "_lock_edge"}, lock_edge);
    endtask

    task automatic case_preset();
        int expected;
        int lock_edge;
        set_period(625.0);
        model.added_delay_ps = 0.0;
        expected = expected_low();
        figure("expected", expected);

        // in the pair: lock on the second decision, at edge 13 counted from
        // the release of rst_n
        preset_run(expected, 3, expected, 3, "pair_low", lock_edge);
        check(lock && lock_edge > 0 && lock_edge <= 13, "pair_low: no lock by edge 13");
        check_pair(expected, 100, "pair_low");
        check(!scan_seen, "pair_low: calibration ran after a preset");
        preset_run(expected + 1, 3, expected + 1, 3, "pair_high", lock_edge);
        check(lock && lock_edge > 0 && lock_edge <= 13, "pair_high: no lock by edge 13");

        // far from the pair, at the top of the line and out of range
        preset_run(254, 3, 254, 3, "tap25", lock_edge);
        preset_run(295, 3, 290, 3, "tap29", lock_edge);
        // L pins clamped to 2 and 4, each on a loop of that latency
        set_latency(2);
        preset_run(expected, 0, expected, 2, "latency0", lock_edge);
        check(lock, "latency0: no lock with L read as 2");
        set_latency(4);
        preset_run(expected, 7, expected, 4, "latency7", lock_edge);
        check(lock, "latency7: no lock with L read as 4");
        set_latency(3);

        // port off again: calibration from reset
        preset_enable = 1'b0;
        reset_logic();
        wait_lock_or_fail(200);
        check(lock && scan_seen && !dut.preset_start, "no calibration with the port off");
    endtask

    // Loop latency L of the model, 2 to 6, stated to the logic's checks too.
    // L = 2 reads the logic's next pins, L above 3 delays early.
    // The logic is held in reset across the change, as its tracker would read
    // the new loop with the old wait.
    // Switching the model's pin source can show it a select and a weight that
    // change on one edge; those are counted apart, as the preset's are.
    int switch_glitches = 0;

    task automatic set_latency(input int value);
        int errors_before;
        #2 rst_n = 1'b0;
        errors_before = model.errors;
        lookahead = value == 2;
        model.set_extra_latency((value > 3) ? value - 3 : 0);
        dut.checks.loop_latency = value;
        run(3);
        switch_glitches += model.errors - errors_before;
    endtask

    function automatic string frequency_name(input real frequency_hz);
        int tenths;
        tenths = int'(frequency_hz / 1.0e8);
        return $sformatf("%0dp%0dghz", tenths / 10, tenths % 10);
    endfunction

    // T14, U2: lock from reset at L = 2, 3 and 4 at 0.8 and 1.6 GHz, with
    // the measured L in CODE; L = 5 and 6 end in cal_fail
    task automatic case_latency();
        logic [15:0] data;
        logic [15:0] status;
        longint      cycles;
        int          expected;
        real         frequencies [2] = '{0.8e9, 1.6e9};
        for (int value = 2; value <= 4; value++) begin
            for (int i = 0; i < 2; i++) begin
                set_latency(value);
                lock_at(frequencies[i], "natural", 1024, cycles, expected);
                read_register(CODE, data);
                check(data[11:9] == 3'(value), $sformatf("L = %0d read as %0d", value, data[11:9]));
                $display("%s_l%0d_%s_lock_cycles = %0d", label, value, frequency_name(frequencies[i]), cycles);
            end
        end
        set_period(625.0);
        model.added_delay_ps = 0.0;
        for (int value = 5; value <= 6; value++) begin
            set_latency(value);
            reset_logic();
            run(300);
            read_register(STATUS, status);
            read_register(CODE, data);
            $display("%s_l%0d_reason = %0d", label, value, status[13:12]);
            $display("%s_l%0d_measured = %0d", label, value, data[11:9]);
            check(cal_fail && !lock_seen, $sformatf("L = %0d: cal_fail %0b, lock seen %0b", value, cal_fail,
                                                   lock_seen));
        end
        set_latency(3);
    endtask

    // The point whose loop delay lies one period less margin_ps above that of
    // code 20, so that tap 2 reads just past the crossing below it.
    function automatic real worst_point(input real margin_ps);
        real target;
        target = loop_delay(20.0) + model.period_ps - margin_ps;
        for (int point = 20; point < 290; point++)
            if (loop_delay(real'(point + 1)) >= target)
                return real'(point) + (target - loop_delay(real'(point))) /
                       (loop_delay(real'(point + 1)) - loop_delay(real'(point)));
        return -1.0;
    endfunction

    // U2: the latest crossing that the scan can meet, at fast and 0.8 GHz, at
    // each accepted L; lock cycles against 1,024
    task automatic case_worst();
        real point;
        int  expected;
        set_period(1.0e12 / 0.8e9);
        point = worst_point(5.0);
        figure("crossing_code", point);
        for (int value = 2; value <= 4; value++) begin
            set_latency(value);
            place_crossing(point);
            expected = expected_low();
            reset_logic();
            wait_lock_or_fail(200);
            $display("%s_l%0d_lock_cycles = %0d", label, value, lock_input);
            check(lock, $sformatf("L = %0d: no lock", value));
            // L = 2 stands open; the loop's own latency is 3, and 4 is accepted
            if (value == 2)
                miss(lock_input >= 0 && lock_input <= 1024,
                     $sformatf("L = %0d: lock after %0d input cycles", value, lock_input));
            else
                check(lock_input >= 0 && lock_input <= 1024,
                      $sformatf("L = %0d: lock after %0d input cycles", value, lock_input));
            check_pair(expected, 100, $sformatf("L = %0d", value));
        end
        set_latency(3);
    endtask

    // With detector noise the pair may sit a code either side of a crossing,
    // and a crossing within noise of tap 2 may be met from either side.
    function automatic bit near_crossing(input int low);
        for (int point = low - 1; point <= low + 1; point++)
            if (point >= 0 && point < 290 && early_at(point) && !early_at(point + 1)) return 1'b1;
        return 1'b0;
    endfunction

    // U2 and the review of the latency pattern: the crossing placed every
    // half code from tap 2 to tap 29, at 0.8 to 1.6 GHz in steps of 0.1 GHz.
    // Every placement must lock on its pair; at L = 3 and 4 within 1,024
    // input cycles. At L = 2, and with detector noise, a placement over
    // 1,024 is a listed miss.
    task automatic case_placements();
        int     value;
        int     expected;
        int     runs;
        int     failed;
        int     over;
        int     wrong;
        int     deeper;
        real    noise;
        longint worst;
        real    worst_point;
        real    worst_frequency;
        real    frequency;
        if (!$value$plusargs("latency=%d", value)) value = 3;
        if (!$value$plusargs("noise_ps=%f", noise)) noise = 0.0;
        set_latency(value);
        runs   = 0;
        failed = 0;
        over   = 0;
        wrong  = 0;
        deeper = 0;
        worst  = 0;
        worst_point     = -1.0;
        worst_frequency = -1.0;
        for (int tenth = 8; tenth <= 16; tenth++) begin
            frequency = real'(tenth) * 1.0e8;
            set_period(1.0e12 / frequency);
            for (real point = 20.25; point < 289.0; point += 0.5) begin
                model.set_detector("normal");
                place_crossing(point);
                expected = expected_low();
                if (noise > 0.0) begin
                    model.set_detector("noise", noise);
                    model.set_seed(32'(runs) * 32'd2654435761 + 32'd11);
                end
                reset_logic();
                wait_lock_or_fail(300);
                runs++;
                if (!lock) begin
                    failed++;
                    if (failed <= 10)
                        $display("check failed: %s: %0.1f GHz, crossing %0.2f: no lock, cal_fail %0b",
                                 label, frequency / 1.0e9, point, cal_fail);
                    continue;
                end
                if (lock_input > 1024) over++;
                if (lock_input > worst) begin
                    worst           = lock_input;
                    worst_point     = point;
                    worst_frequency = frequency;
                end
                run(4);
                clear_range();
                run(60);
                // At L = 2 the scan reads tap 5 only beside tap 2, and with
                // tap 8 past T/2 it passes a crossing between taps 2 and 5
                // and locks one period deeper, which is a crossing too.
                if (value == 2 && low_code > expected && early_at(low_code) && !early_at(low_code + 1))
                    deeper++;
                else if (noise > 0.0 ? !(near_crossing(low_code) && high_code - low_code <= 2 && lock_drops == 0)
                                     : !(low_code == expected && high_code == expected + 1 && lock_drops == 0)) begin
                    wrong++;
                    if (wrong <= 10 && noise > 0.0)
                        $display("listed miss: %s: %0.1f GHz, crossing %0.2f: codes %0d to %0d, expected %0d",
                                 label, frequency / 1.0e9, point, low_code, high_code, expected);
                    else if (wrong <= 10)
                        $display("check failed: %s: %0.1f GHz, crossing %0.2f: codes %0d to %0d, expected %0d",
                                 label, frequency / 1.0e9, point, low_code, high_code, expected);
                end
            end
        end
        figure("latency", value);
        figure("noise_ps", noise);
        figure("runs", runs);
        figure("no_lock", failed);
        figure("wrong_pair", wrong);
        figure("deeper_pair", deeper);
        figure("over_limit", over);
        figure("lock_cycles_worst", real'(worst));
        figure("worst_crossing", worst_point);
        figure("worst_ghz", worst_frequency / 1.0e9);
        failures += failed + ((noise > 0.0) ? 0 : wrong);
        if (noise > 0.0)
            miss(wrong == 0, $sformatf("%0d placements off a crossing or over three codes after lock, %0.1f ps rms",
                                      wrong, noise));
        model.set_detector("normal");
        if (value != 2 && noise == 0.0)
            check(over == 0, $sformatf("%0d placements lock after 1,024 input cycles at L = %0d", over, value));
        else
            miss(over == 0, $sformatf("%0d placements lock after 1,024 input cycles at L = %0d, %0.1f ps rms",
                                      over, value, noise));
        set_latency(3);
    endtask

    // P2 and the review of the latency pattern: from lock at a crossing
    // placed every code from tap 2 to tap 28, a step of the period by 50 / N
    // ps either way at 0.8, 1.2 and 1.6 GHz, 1,500 lclk cycles; lost must stay
    // clear and lock held
    task automatic case_step_placements();
        int  expected;
        int  order;
        int  runs;
        int  lost_runs;
        int  unlocked;
        real period;
        real step;
        real frequencies [3] = '{0.8e9, 1.2e9, 1.6e9};
        runs      = 0;
        lost_runs = 0;
        unlocked  = 0;
        for (int i = 0; i < 3; i++) begin
            for (int sign = -1; sign <= 1; sign += 2) begin
                for (real point = 20.5; point < 281.0; point += 1.0) begin
                    period = 1.0e12 / frequencies[i];
                    set_period(period);
                    place_crossing(point);
                    expected = expected_low();
                    reset_logic();
                    wait_lock_or_fail(300);
                    check(lock, $sformatf("%0.1f GHz, crossing %0.1f: no lock before the step",
                                          frequencies[i] / 1.0e9, point));
                    run(100);
                    order = int'($floor((loop_delay(real'(expected) + 0.5) + model.added_delay_ps) / period + 0.5));
                    step  = real'(sign) * 50.0 / real'(order);
                    model.set_period(period + step);
                    tick();
                    lost_seen = 1'b0;
                    run(1500);
                    runs++;
                    if (lost_seen) begin
                        lost_runs++;
                        if (lost_runs <= 10)
                            $display("check failed: %s: %0.1f GHz, crossing %0.1f, step %0.1f ps: lost set",
                                     label, frequencies[i] / 1.0e9, point, step);
                    end
                    if (!lock) unlocked++;
                end
            end
        end
        figure("runs", runs);
        figure("lost_runs", lost_runs);
        figure("unlocked_runs", unlocked);
        failures += lost_runs + unlocked;
    endtask

    // T12, X10: a fair-coin early from reset over many seeds. The counts that
    // reach tracking, lock, and still hold lock 1,000 lclk cycles after it
    // are printed; a seed that locks stays in them.
    task automatic case_coin_many();
        int seeds;
        int tracked;
        int locked;
        int kept;
        int count;
        if (!$value$plusargs("seeds=%d", seeds)) seeds = 2000;
        tracked = 0;
        locked  = 0;
        kept    = 0;
        model.set_detector("coin");
        for (int seed = 1; seed <= seeds; seed++) begin
            model.set_seed(32'(seed) * 32'd747796405 + 32'd2891336453);
            reset_logic();
            count = 0;
            while (!cal_fail && !lock_seen && count < 400) begin tick(); count++; end
            if (lock_seen) begin
                while (cycle < lock_cycle + 1000) tick();
                if (lock) kept++;
            end
            if (track_seen) tracked++;
            if (lock_seen)  locked++;
        end
        figure("seeds", seeds);
        figure("tracking_seeds", tracked);
        figure("lock_seeds", locked);
        figure("kept_lock_seeds", kept);
        check(kept <= locked && locked <= tracked, "counts out of order");
    endtask

    // U5: a healthy detector with 2 ps rms of noise and the crossing 1 ps
    // above a tap; the seeds that end in cal_fail are counted
    task automatic case_noise_tap();
        int  taps [3] = '{11, 12, 13};
        int  seeds;
        int  failed;
        int  locked;
        real point;
        seeds = 20;
        set_period(625.0);
        model.set_detector("noise", 2.0);
        for (int i = 0; i < 3; i++) begin
            // crossing 1 ps above the tap, after the detector's offset
            point  = 10.0 * taps[i] + 1.0 / (loop_delay(10.0 * taps[i] + 1.0) - loop_delay(10.0 * taps[i]));
            failed = 0;
            locked = 0;
            place_crossing(point);
            for (int seed = 1; seed <= seeds; seed++) begin
                model.set_seed(32'(seed) * 32'd69069 + 32'(taps[i]));
                reset_logic();
                wait_lock_or_fail(200);
                if (cal_fail) failed++;
                if (lock) locked++;
            end
            $display("%s_tap%0d_seeds = %0d", label, taps[i], seeds);
            $display("%s_tap%0d_cal_fail_seeds = %0d", label, taps[i], failed);
            $display("%s_tap%0d_lock_seeds = %0d", label, taps[i], locked);
            check(locked + failed == seeds, $sformatf("tap %0d: %0d seeds neither locked nor failed", taps[i],
                                                     seeds - locked - failed));
        end
        model.set_detector("normal");
    endtask

    // T13: lock from reset with 2 ps rms of detector noise, over seeds; the
    // seeds over 1,024 input cycles are counted
    task automatic case_noise_lock();
        int  seeds;
        int  over;
        int  expected;
        longint worst;
        seeds = 24;
        over  = 0;
        worst = 0;
        set_period(625.0);
        model.added_delay_ps = 0.0;
        expected = expected_low();
        model.set_detector("noise", 2.0);
        for (int seed = 1; seed <= seeds; seed++) begin
            model.set_seed(32'(seed) * 32'd1103515245 + 32'd12345);
            reset_logic();
            wait_lock_or_fail(200);
            if (!lock || lock_input > 1024) over++;
            if (lock_input > worst) worst = lock_input;
            check(lock, $sformatf("seed %0d: no lock", seed));
        end
        figure("expected", expected);
        figure("seeds", seeds);
        figure("seeds_over_limit", over);
        figure("lock_cycles_worst", real'(worst));
        check(over == 0, $sformatf("%0d of %0d seeds lock after 1,024 input cycles", over, seeds));
        model.set_detector("normal");
    endtask

    // T11, X9: the detector dies in lock, stuck at 1 and at 0. Eight held
    // votes, the move that leaves and two more are eleven decisions of L + 2
    // edges before lock drops; forty moves from the one that leaves set lost.
    // Carries add an edge or two each.
    localparam int DROP_LIMIT = 70;
    localparam int DEAD_LIMIT = 270;

    task automatic case_dead();
        string modes [2] = '{"stuck_high", "stuck_low"};
        int    count;
        int    dropped;
        int    expected;
        for (int i = 0; i < 2; i++) begin
            model.set_detector("normal");
            lock_natural({modes[i], ", before the detector dies"}, expected);
            run(20);
            model.set_detector(modes[i]);
            count   = 0;
            dropped = -1;
            while (!lost && count < 1000) begin
                tick();
                count++;
                if (!lock && dropped < 0) dropped = count;
            end
            $display("%s_%s_unlock_cycles = %0d", label, modes[i], dropped);
            $display("%s_%s_lost_cycles = %0d", label, modes[i], count);
            check(dropped > 0 && dropped <= DROP_LIMIT,
                  $sformatf("%s: lock dropped after %0d lclk cycles", modes[i], dropped));
            check(lost && !lock && count <= DEAD_LIMIT,
                  $sformatf("%s: lost %0b, lock %0b after %0d lclk cycles", modes[i], lost, lock, count));
        end
        model.set_detector("normal");
    endtask

    // T11, U1, X8, X17: a coin flip in lock over many seeds. The health count
    // trips, sets lost and calibrates again, and lock may come back only
    // through that calibration, which a coin nearly always fails.
    task automatic case_health();
        logic [15:0] status;
        int     seeds;
        int     cycles;
        int     tripped;
        int     failed;
        int     trip_cycle;
        int     after;
        int     lock_after;
        bit     calibrated;
        int     status_checked;
        int     expected;
        seeds          = 200;
        cycles         = 2000;
        tripped        = 0;
        failed         = 0;
        after          = 0;
        lock_after     = 0;
        status_checked = 0;
        for (int seed = 1; seed <= seeds; seed++) begin
            model.set_detector("normal");
            lock_natural($sformatf("seed %0d, before the coin", seed), expected);
            model.set_detector("coin");
            model.set_seed(32'(seed) * 32'd22695477 + 32'd1);
            trip_cycle = -1;
            calibrated = 1'b0;
            for (int i = 0; i < cycles; i++) begin
                tick();
                if (trip_cycle < 0 && dut.unhealthy) begin
                    trip_cycle = i;
                    check(!lock, $sformatf("seed %0d: lock held through the trip", seed));
                    if (status_checked == 0) begin
                        read_register(STATUS, status);
                        check(status[1] && status[15], $sformatf("seed %0d: STATUS %h after the trip", seed,
                                                                 status));
                        write_register(STATUS, 16'h0002);
                        read_register(STATUS, status);
                        check(!status[1] && !status[15], $sformatf("seed %0d: STATUS %h after the clear", seed,
                                                                   status));
                        status_checked++;
                    end
                end
                if (trip_cycle >= 0) begin
                    if (int'(dut.state) == STATE_SCAN) calibrated = 1'b1;
                    after++;
                    if (lock) begin
                        lock_after++;
                        check(calibrated, $sformatf("seed %0d: lock after the trip with no calibration", seed));
                    end
                end
            end
            if (trip_cycle >= 0) tripped++;
            if (cal_fail) failed++;
        end
        figure("coin_seeds", seeds);
        figure("coin_lclk_cycles", cycles);
        figure("coin_tripped_seeds", tripped);
        figure("coin_cal_fail_seeds", failed);
        figure("coin_cycles_after_trip", after);
        figure("coin_lock_cycles_after_trip", lock_after);
        figure("coin_lock_share_after_trip", (after > 0) ? real'(lock_after) / real'(after) : 0.0);
        // a coin trips about 0.7 of the windows of 128 decisions, and 2,000
        // cycles hold about three
        check(tripped >= seeds * 9 / 10, $sformatf("%0d of %0d coin seeds trip the health count", tripped,
                                                   seeds));
        model.set_detector("normal");
    endtask

    // X9: steps of the crossing in lock. The largest error at the pins while
    // lock is high, and the cycles until lock drops and comes back, go out as
    // figures; lock must drop and return, and lost must stay clear.
    task automatic step_run(input real step_ps, input string name);
        int  expected;
        int  after;
        int  count;
        int  dropped;
        int  returned;
        int  false_lock;
        real worst;
        real worst_after;
        real error;
        lock_natural({name, ", before the step"}, expected);
        run(100);
        model.added_delay_ps = step_ps;
        after     = pair_from(expected - 30);
        lost_seen = 1'b0;
        dropped   = -1;
        returned  = -1;
        worst     = 0.0;
        false_lock = 0;
        count     = 0;
        while (returned < 0 && count < 1000) begin
            tick();
            count++;
            error = (model.phase_error_ps < 0.0) ? -model.phase_error_ps : model.phase_error_ps;
            if (lock && error > worst) worst = error;
            if (lock && error > 18.0) false_lock++;
            if (!lock && dropped < 0) dropped = count;
            if (lock && dropped > 0) returned = count;
        end

        // after the return, over 200 cycles
        worst_after = 0.0;
        clear_range();
        repeat (200) begin
            tick();
            error = (model.phase_error_ps < 0.0) ? -model.phase_error_ps : model.phase_error_ps;
            if (lock && error > worst_after) worst_after = error;
        end
        $display("%s_%s_step_ps = %0g", label, name, step_ps);
        $display("%s_%s_error_in_lock_ps = %0g", label, name, worst);
        $display("%s_%s_lock_cycles_over_18ps = %0d", label, name, false_lock);
        $display("%s_%s_unlock_cycles = %0d", label, name, dropped);
        $display("%s_%s_relock_cycles = %0d", label, name, returned);
        $display("%s_%s_error_after_relock_ps = %0g", label, name, worst_after);
        check(dropped > 0, {name, ": lock held through the step"});
        check(returned > 0, {name, ": lock did not return"});
        check(!lost_seen, {name, ": lost set by the step"});
        check(lock && lock_drops == 0 && high_code - low_code <= 1,
              $sformatf("%s: codes %0d to %0d after the return, %0d drops", name, low_code, high_code, lock_drops));
    endtask

    task automatic case_step_lock();
        step_run(25.0, "up25");
        step_run(-25.0, "down25");
        step_run(60.0, "up60");
        step_run(-60.0, "down60");
    endtask

    // X17, X18: 2 ps rms of detector noise with the crossing midway across the
    // corner's smallest fine step, 20,000 lclk cycles after lock a seed. The
    // lock drops, lost events and health trips are counted.
    task automatic case_noise_hold();
        int  seeds;
        int  cycles;
        int  smallest;
        int  drops;
        int  losts;
        int  trips;
        int  unlocked;
        bit  lost_before;
        bit  unhealthy_before;
        real step;
        real least;
        seeds  = 10;
        cycles = 20000;
        least  = 1.0e9;
        smallest = -1;
        for (int point = 20; point < 289; point++) begin
            step = line_delay(point + 1) - line_delay(point);
            if (step < least) begin
                least    = step;
                smallest = point;
            end
        end
        set_period(625.0);
        place_crossing(real'(smallest) + 0.5);
        drops    = 0;
        losts    = 0;
        trips    = 0;
        unlocked = 0;
        for (int seed = 1; seed <= seeds; seed++) begin
            model.set_detector("noise", 2.0);
            model.set_seed(32'(seed) * 32'd1664525 + 32'd1013904223);
            reset_logic();
            wait_lock_or_fail(300);
            if (!lock) begin
                unlocked++;
                continue;
            end
            run(20);
            clear_range();
            lost_before      = lost;
            unhealthy_before = dut.unhealthy;
            repeat (cycles) begin
                tick();
                if (lost && !lost_before) losts++;
                if (dut.unhealthy && !unhealthy_before) trips++;
                lost_before      = lost;
                unhealthy_before = dut.unhealthy;
            end
            drops += lock_drops;
            $display("%s_seed%0d_codes = %0d", label, seed, high_code - low_code + 1);
        end
        figure("smallest_step_code", smallest);
        figure("smallest_step_ps", least);
        figure("seeds", seeds);
        figure("lclk_cycles", cycles);
        figure("unlocked_seeds", unlocked);
        figure("lock_drops", drops);
        figure("lost", losts);
        figure("health_trips", trips);
        check(unlocked == 0, $sformatf("%0d seeds did not lock", unlocked));
        model.set_detector("normal");
    endtask

    // Lock held through a slow drift of the crossing that the code follows,
    // 0.04 ps an lclk cycle for 500 cycles
    task automatic case_drift();
        int expected;
        lock_natural("before the drift", expected);
        run(20);
        clear_range();
        lost_seen = 1'b0;
        for (int i = 0; i < 500; i++) begin
            model.added_delay_ps -= 0.04;
            tick();
        end
        figure("code_low", low_code);
        figure("code_high", high_code);
        figure("lock_drops", lock_drops);
        check(high_code - low_code >= 3, $sformatf("code followed over %0d codes only", high_code - low_code));
        check(lock && lock_drops == 0 && !lost_seen, $sformatf("lock dropped %0d times, lost %0b", lock_drops,
                                                              lost_seen));
    endtask

    // -------------------------------------------------------------------------
    // Run one case
    // -------------------------------------------------------------------------

    initial begin
        if (!$value$plusargs("case=%s", case_name)) case_name = "none";
        if (!$value$plusargs("label=%s", label)) label = case_name;
        if ($test$plusargs("trace")) trace = 1'b1;

        #1 rst_n = 1'b0;
        dut.checks.loop_latency = 3;
        wait (model.loaded);
        @(negedge lclk);

        // string case statements are broken in Icarus, so the cases chain
        if      (case_name == "stuck")        case_stuck();
        else if (case_name == "ends")         case_ends();
        else if (case_name == "coin")         case_coin();
        else if (case_name == "lock")         case_lock();
        else if (case_name == "sweep")        case_sweep();
        else if (case_name == "no_crossing")  case_no_crossing();
        else if (case_name == "dead_band")    case_dead_band();
        else if (case_name == "noise")        case_noise();
        else if (case_name == "noise_grid")   case_noise_on_grid();
        else if (case_name == "lost")         case_lost();
        else if (case_name == "wrap")         case_wrap();
        else if (case_name == "period_step")  case_period_step();
        else if (case_name == "force")        case_force();
        else if (case_name == "latency")      case_latency();
        else if (case_name == "worst")        case_worst();
        else if (case_name == "placements")   case_placements();
        else if (case_name == "step_placements") case_step_placements();
        else if (case_name == "coin_many")    case_coin_many();
        else if (case_name == "noise_tap")    case_noise_tap();
        else if (case_name == "noise_lock")   case_noise_lock();
        else if (case_name == "dead")         case_dead();
        else if (case_name == "health")       case_health();
        else if (case_name == "step_lock")    case_step_lock();
        else if (case_name == "noise_hold")   case_noise_hold();
        else if (case_name == "drift")        case_drift();
        else if (case_name == "preset")       case_preset();
        else                                  check(1'b0, {"unknown case ", case_name});

        $display("%s_assertion_failures = %0d", label, dut.checks.failures);
        $display("%s_model_errors = %0d", label, model.errors);
        $display("%s_preset_edge_glitches = %0d", label, preset_glitches);
        $display("%s_latency_switch_glitches = %0d", label, switch_glitches);
        $display("%s_listed_misses = %0d", label, misses);
        failures += int'(dut.checks.failures) + model.errors - preset_glitches - switch_glitches;
        $display("case_failures = %0d", failures);
        $finish;
    end

endmodule

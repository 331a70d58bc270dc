// =============================================================================
// tb_logic.sv                  self-checking bench of the tracking logic
// =============================================================================

`timescale 1ns / 1ps

module tb_logic;

    localparam real LCLK_NS = 10.0;

    logic        lclk = 1'b0;
    logic        rst_n = 1'b1;
    wire         early;
    logic [4:0]  preset_coarse = 5'd0;
    logic [3:0]  preset_fine = 4'd0;
    logic [2:0]  latency = 3'd3;
    logic [29:0] en;
    logic [14:0] sel_even;
    logic [14:0] sel_odd;
    logic [9:0]  therm;
    logic [1:0]  region;
    logic        lock;
    logic        lost;
    logic [4:0]  coarse;
    logic [3:0]  fine;

    always #(LCLK_NS / 2.0) lclk = ~lclk;

    deskew_logic dut (
        .lclk          (lclk),
        .rst_n         (rst_n),
        .early         (early),
        .preset_coarse (preset_coarse),
        .preset_fine   (preset_fine),
        .latency       (latency),
        .en            (en),
        .sel_even      (sel_even),
        .sel_odd       (sel_odd),
        .therm         (therm),
        .region        (region),
        .lock          (lock),
        .lost          (lost),
        .coarse        (coarse),
        .fine          (fine)
    );

    loop_model model (
        .lclk     (lclk),
        .en       (en),
        .sel_even (sel_even),
        .sel_odd  (sel_odd),
        .therm    (therm),
        .early    (early)
    );

    // -------------------------------------------------------------------------
    // Bookkeeping
    // -------------------------------------------------------------------------

    string       case_name;
    int          failures = 0;
    logic        forced_sample;
    int          cycle = 0;
    int          therm_cycle = -1;
    int          sel_cycle = -1;
    logic [9:0]  therm_before;
    logic [29:0] sel_before;

    function automatic int code();
        return coarse * 10 + fine;
    endfunction

    function automatic real target_between(input int low_code);
        return (model.code_delay_ps(low_code) + model.code_delay_ps(low_code + 1)) / 2.0;
    endfunction

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("check failed: %s (cycle %0d, code %0d)", message, cycle, code());
        end
    endtask

    // Sampled 1 ns after each edge, once the registers have settled.
    always @(posedge lclk) begin
        #1;
        cycle++;
        if (therm !== therm_before) therm_cycle = cycle;
        if ({sel_even, sel_odd} !== sel_before) sel_cycle = cycle;
        therm_before = therm;
        sel_before   = {sel_even, sel_odd};
    end

    task automatic start(input int preset_code, input int wait_cycles);
        rst_n         = 1'b0;
        preset_coarse = 5'(preset_code / 10);
        preset_fine   = 4'(preset_code % 10);
        latency       = 3'(wait_cycles);
        repeat (4) @(posedge lclk);
        #3 rst_n = 1'b1;
        cycle = 0;
        repeat (4) @(posedge lclk);
        #1;
        check(code() == preset_code, $sformatf("preset %0d not loaded", preset_code));
    endtask

    task automatic run(input int cycles, output int low, output int high);
        low  = 1000;
        high = -1;
        repeat (cycles) begin
            @(posedge lclk);
            #1;
            if (code() < low)  low  = code();
            if (code() > high) high = code();
        end
    endtask

    task automatic wait_lock(input int limit, output int cycles);
        cycles = 0;
        while (!lock && cycles < limit) begin
            @(posedge lclk);
            #1;
            cycles++;
        end
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    task automatic case_reset();
        int unknown;
        int unknown_in_reset;
        unknown_in_reset = 0;
        unknown          = 0;

        // asynchronous assertion with the clock stopped
        force lclk = 1'b0;
        rst_n = 1'b0;
        #1;
        count_unknown(unknown_in_reset);
        check({en, sel_even, sel_odd, therm, region, coarse, fine} ===
              {30'h0000_000f, 15'h0001, 15'h0001, 10'h000, 2'b00, 5'd0, 4'd0},
              "pins not at code 0 in reset");
        release lclk;

        // release and run
        start(136, 3);
        repeat (20) @(posedge lclk);
        #1;
        count_unknown(unknown);

        // reset again in mid-run, off the clock edge
        #2.7 rst_n = 1'b0;
        #0.5;
        count_unknown(unknown);
        check(code() == 0 && !lock, "state not cleared by asynchronous reset");

        $display("unknown_outputs_in_reset = %0d", unknown_in_reset);
        $display("unknown_outputs = %0d", unknown + unknown_in_reset);
        check(unknown + unknown_in_reset == 0, "unknown output");
    endtask

    task automatic count_unknown(inout int unknown);
        logic [82:0] outputs;
        outputs = {en, sel_even, sel_odd, therm, region, lock, lost, coarse, fine};
        for (int i = 0; i < 83; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                unknown++;
    endtask

    task automatic case_lock(input int preset_code);
        int cycles;
        int low;
        int high;
        model.target_ps = target_between(138);
        start(preset_code, 3);
        wait_lock(60, cycles);
        $display("lock_cycles_from_reset = %0d", cycle);
        check(lock, "no lock within 60 cycles");
        check(cycle <= 30, "lock later than 30 cycles from reset with a preset two codes off");
        run(200, low, high);
        $display("code_low = %0d", low);
        $display("code_high = %0d", high);
        check(low == 138 && high == 139, "lock not on codes 138 and 139");
        check(lock && !lost, "lock not held");
    endtask

    task automatic case_step(input real step_ps, input int low_expected);
        int cycles;
        int low;
        int high;
        model.target_ps = target_between(138);
        start(141, 3);
        wait_lock(60, cycles);
        check(lock, "no lock before the step");
        run(24, low, high);
        model.target_ps = model.target_ps + step_ps;
        cycles = 0;
        while (cycles < 400 && !(lock && code() >= low_expected && code() <= low_expected + 1)) begin
            @(posedge lclk);
            #1;
            cycles++;
        end
        $display("relock_cycles = %0d", cycles);
        check(cycles < 400, "no relock within 400 cycles");
        run(200, low, high);
        $display("code_low = %0d", low);
        $display("code_high = %0d", high);
        check(low == low_expected && high == low_expected + 1, "relock on the wrong codes");
        check(!lost, "lost set by a 50 ps step");
    endtask

    // A carry shows as one edge of weight and one of select, in the set order.
    task automatic case_carry(input int preset_code, input int low_expected, input bit up);
        int cycles;
        int low;
        int high;
        int carry_code;
        bit seen;
        model.target_ps = target_between(low_expected);
        start(preset_code, 3);
        carry_code = up ? 130 : 129;
        seen       = 1'b0;
        cycles     = 0;
        while (!seen && cycles < 100) begin
            @(posedge lclk);
            #1;
            cycles++;
            if (code() == carry_code) seen = 1'b1;
        end
        check(seen, "carry not reached");
        repeat (2) @(posedge lclk);
        #1;
        $display("weight_edge = %0d", therm_cycle);
        $display("select_edge = %0d", sel_cycle);
        if (up)
            check(sel_cycle == therm_cycle + 1, "carry up: select not one cycle after weight");
        else
            check(therm_cycle == sel_cycle + 1, "carry down: weight not one cycle after select");
        wait_lock(100, cycles);
        run(100, low, high);
        check(lock && low == low_expected && high == low_expected + 1, "no lock after the carry");
    endtask

    // A code on the threshold votes outward half the time, so eight outward
    // votes in a row leave the band once in 256 visits on average.
    task automatic case_dead_band();
        int cycles;
        int window;
        int low;
        int high;
        int exits;
        bit locked;
        model.target_ps = model.code_delay_ps(139);
        model.noise_ps  = 1.0;
        if (!$value$plusargs("cycles=%d", window))
            window = 2000;
        start(141, 3);
        wait_lock(100, cycles);
        check(lock, "no lock with the noisy detector");
        low   = 1000;
        high  = -1;
        exits  = 0;
        locked = lock;
        repeat (window) begin
            @(posedge lclk);
            #1;
            if (code() < low)  low  = code();
            if (code() > high) high = code();
            if (locked && !lock) exits++;
            locked = lock;
        end
        $display("window_cycles = %0d", window);
        $display("band_exits = %0d", exits);
        $display("code_low = %0d", low);
        $display("code_high = %0d", high);
        check(high - low <= 1, "code left two adjacent codes");
    endtask

    // The band must still follow a threshold that moves by one step.
    task automatic case_drift();
        int cycles;
        int low;
        int high;
        model.target_ps = model.code_delay_ps(139);
        model.noise_ps  = 1.0;
        start(141, 3);
        wait_lock(100, cycles);
        run(300, low, high);
        model.target_ps = model.code_delay_ps(140);
        run(300, low, high);
        run(300, low, high);
        $display("code_low = %0d", low);
        $display("code_high = %0d", high);
        check(high - low <= 1 && low <= 140 && high >= 140, "band did not follow the threshold");
    endtask

    task automatic case_lost();
        int cycles;
        int moves;
        int previous;
        model.target_ps = target_between(149);
        start(50, 3);
        moves  = 0;
        previous = code();
        while (!lost && moves < 40) begin
            @(posedge lclk);
            #1;
            if (code() != previous) moves++;
            previous = code();
        end
        $display("moves_to_lost = %0d", moves);
        check(lost && moves == 16, "lost not set at the sixteenth move");
        wait_lock(1000, cycles);
        check(lock && lost && (code() == 149 || code() == 150), "tracking stopped after lost");
    endtask

    task automatic case_ends();
        int low;
        int high;
        model.target_ps = 5000.0;
        start(286, 3);
        run(300, low, high);
        $display("code_high = %0d", high);
        check(high == 290 && code() == 290, "code not held at 290");
        check(lost && !lock, "lost not set at the top end");
        model.target_ps = 0.0;
        start(4, 3);
        run(300, low, high);
        $display("code_low = %0d", low);
        check(low == 0 && code() == 0, "code not held at 0");
    endtask

    // Three samples forced at ages L, L + 1 and L + 2 after the preset load;
    // the first decision must follow their majority.
    task automatic case_majority();
        bit [2:0] samples;
        int       expected;
        for (int pattern = 0; pattern < 8; pattern++) begin
            samples       = 3'(pattern);
            rst_n         = 1'b0;
            preset_coarse = 5'd15;
            preset_fine   = 4'd1;
            latency       = 3'd3;
            repeat (4) @(posedge lclk);
            #3 rst_n = 1'b1;
            repeat (3) @(posedge lclk);
            #1;
            check(code() == 151, "preset not loaded three edges after release");
            for (int i = 0; i < 3; i++) begin
                forced_sample = samples[i];
                force early = forced_sample;
                @(posedge lclk);
                #1;
            end
            @(posedge lclk);
            #1;
            check(code() == 151, "decision before the third sample");
            @(posedge lclk);
            #1;
            expected = ($countones(samples) >= 2) ? 152 : 150;
            check(code() == expected, $sformatf("samples %3b moved the code to %0d", samples, code()));
            release early;
        end
    endtask

    task automatic case_latency(input int extra);
        int cycles;
        int low;
        int high;
        model.target_ps     = target_between(138);
        model.extra_latency = extra;
        start(136, 3 + extra);
        wait_lock(80, cycles);
        $display("lock_cycles_from_reset = %0d", cycle);
        run(200, low, high);
        check(lock && low == 138 && high == 139, "no lock with the longer latency");
    endtask

    // -------------------------------------------------------------------------
    // Run one case
    // -------------------------------------------------------------------------

    initial begin
        if (!$value$plusargs("case=%s", case_name))
            case_name = "none";

        // string case statements are broken in Icarus, so the cases chain
        if      (case_name == "reset")      case_reset();
        else if (case_name == "lock_up")    case_lock(136);
        else if (case_name == "lock_down")  case_lock(141);
        else if (case_name == "step_up")    case_step(50.0, 149);
        else if (case_name == "step_down")  case_step(-50.0, 127);
        else if (case_name == "carry_up")   case_carry(126, 131, 1'b1);
        else if (case_name == "carry_down") case_carry(134, 127, 1'b0);
        else if (case_name == "dead_band")  case_dead_band();
        else if (case_name == "drift")      case_drift();
        else if (case_name == "lost")       case_lost();
        else if (case_name == "ends")       case_ends();
        else if (case_name == "majority")   case_majority();
        else if (case_name == "latency_4")  case_latency(1);
        else                                check(1'b0, {"unknown case ", case_name});

        check(dut.checks.failures == 0, "assertion failures in the logic");
        check(model.errors == 0, "model errors");
        $display("failures = %0d", failures);
        if (failures == 0) $display("PASS %s", case_name);
        else               $display("FAIL %s", case_name);
        $finish;
    end

endmodule

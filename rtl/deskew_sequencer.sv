// =============================================================================
// deskew_sequencer.sv          calibration from reset and the code register
// =============================================================================

`timescale 1ns / 1ps

module deskew_sequencer (
    input  logic       lclk,
    input  logic       rst_n,
    input  logic       early,
    input  logic       restart,
    input  logic       restart_enable,
    input  logic       restart_force,
    input  logic [4:0] force_coarse,
    input  logic [3:0] force_fine,
    input  logic [2:0] force_latency,
    input  logic       preset_enable,
    input  logic [4:0] preset_coarse,
    input  logic [3:0] preset_fine,
    input  logic [2:0] preset_latency,
    input  logic [4:0] track_coarse,
    input  logic [3:0] track_fine,
    input  logic [4:0] track_other,
    input  logic       track_wrap,
    input  logic       track_recalibrate,
    output logic [4:0] coarse,
    output logic [3:0] fine,
    output logic [4:0] other,
    output logic [4:0] coarse_next,
    output logic [3:0] fine_next,
    output logic [4:0] other_next,
    output logic [3:0] state,
    output logic       tracking,
    output logic [2:0] latency,
    output logic       cal_fail,
    output logic [1:0] fail_reason,
    output logic       retried,
    output logic [3:0] wrap_count,
    output logic       preset_start
);

    // -------------------------------------------------------------------------
    // States and constants
    // -------------------------------------------------------------------------

    localparam logic [3:0] IDLE    = 4'd0;
    localparam logic [3:0] HOME    = 4'd1;
    localparam logic [3:0] HOLD    = 4'd2;
    localparam logic [3:0] SCAN    = 4'd3;
    localparam logic [3:0] RETRY   = 4'd4;
    localparam logic [3:0] LATENCY = 4'd5;
    localparam logic [3:0] FINE    = 4'd7;
    localparam logic [3:0] TRACK   = 4'd8;
    localparam logic [3:0] LOAD    = 4'd9;
    localparam logic [3:0] FAIL    = 4'd10;

    localparam logic [1:0] REASON_NONE     = 2'd0;
    localparam logic [1:0] REASON_CROSSING = 2'd1;
    localparam logic [1:0] REASON_LATENCY  = 2'd2;
    localparam logic [1:0] REASON_DETECTOR = 2'd3;

    localparam logic [1:0] PLAN_PROBE   = 2'd0;
    localparam logic [1:0] PLAN_PREPARE = 2'd1;
    localparam logic [1:0] PLAN_SWEEP   = 2'd2;

    localparam logic [4:0] LAST_TAP     = 5'd29;
    localparam logic [4:0] LAST_BASE    = 5'd25;
    localparam logic [2:0] DESIGN_L     = 3'd3;
    localparam logic [2:0] MIN_L        = 3'd2;
    localparam logic [2:0] MAX_L        = 3'd4;
    localparam logic [5:0] SCAN_END     = 6'd22;   // read of the last position, tap 29

    // Latency pattern on the toggle taps, one code an edge from step 1, 1 for
    // the first tap and 0 for the second, with three changes each way. A
    // healthy detector returns it, oldest sample first, L edges later, or its
    // complement when the late tap goes first. The retry on the taps one scan
    // position higher, which only confirms L = 2, runs its first eight steps.
    localparam int          PATTERN_LENGTH = 14;
    localparam logic [13:0] PATTERN        = 14'b11_0010_1100_0111;
    localparam int          RETRY_LENGTH   = 8;
    localparam logic [5:0]  HYPOTHESES     = 6'd5;

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------

    logic [5:0] step;
    logic [4:0] crossing;        // p_x, first scan position read late
    logic [4:0] base;            // the crossing lies above base, at most three stages
    logic       previous_class1;
    logic       first_sample;
    logic       second_sample;   // tap 2 at L of 3 and 4, tap 5 at L = 2
    logic [PATTERN_LENGTH - 2:0] history;   // earlier samples, newest in bit 0
    logic       upper_early;     // at L = 2 one toggle tap read early throughout
    logic       invert;          // the late toggle tap goes first
    logic       retry_up;        // the retry runs one scan position higher
    logic [1:0] plan;
    logic [4:0] sweep_base;
    logic       sweep_up;
    logic [5:0] sweep_start;
    logic       first_edge;

    logic [3:0] state_next;
    logic [5:0] step_next;
    logic [4:0] crossing_next;
    logic [4:0] base_next;
    logic       previous_class1_next;
    logic       first_sample_next;
    logic       second_sample_next;
    logic [1:0] plan_next;
    logic [4:0] sweep_base_next;
    logic       sweep_up_next;
    logic [5:0] sweep_start_next;
    logic [2:0] latency_next;
    logic       cal_fail_next;
    logic [1:0] fail_reason_next;
    logic       retried_next;
    logic [3:0] wrap_count_next;
    logic       preset_start_next;
    logic       upper_early_next;
    logic       invert_next;
    logic       retry_up_next;

    // -------------------------------------------------------------------------
    // Moves of the weight
    // -------------------------------------------------------------------------

    // One edge toward a target code, either a weight edge or a select edge of
    // the mux that carries no weight, never both.
    function automatic logic [13:0] goto_step(
        input logic [4:0] from_coarse,
        input logic [3:0] from_fine,
        input logic [4:0] from_other,
        input logic [4:0] to_coarse,
        input logic [3:0] to_fine,
        input logic [4:0] to_other
    );
        if (from_coarse == to_coarse && from_other == to_other)
            return {from_coarse, to_fine, from_other};
        else if (from_other == to_coarse)
            return {from_other, 4'd0, from_coarse};
        else if (from_fine != 4'd0)
            return {from_coarse, 4'd0, from_other};
        else if (from_coarse == to_coarse)
            return {from_coarse, 4'd0, to_other};
        else if (((from_coarse ^ to_coarse) & 5'd1) != 5'd0)
            return {from_coarse, 4'd0, to_coarse};
        else
            return {from_other, 4'd0, from_coarse};
    endfunction

    // A code clamped to the line, with the idle mux on the tap above, or
    // below at the last tap.
    function automatic logic [13:0] in_range(input logic [4:0] to_coarse, input logic [3:0] to_fine);
        logic [4:0] clamped;
        clamped = (to_coarse > LAST_TAP) ? LAST_TAP : to_coarse;
        if (clamped == LAST_TAP)
            return {clamped, 4'd0, LAST_TAP - 5'd1};
        return {clamped, (to_fine > 4'd9) ? 4'd9 : to_fine, clamped + 5'd1};
    endfunction

    function automatic logic [2:0] accepted(input logic [2:0] value);
        return (value < MIN_L) ? MIN_L : (value > MAX_L) ? MAX_L : value;
    endfunction

    // One edge of the quick path to a code: point the idle mux at its tap,
    // move the whole weight to it, point the other mux, then set the fine
    // weight, skipping what is in place. With both muxes weighted, the weight
    // first goes wholly to a mux already on its tap, or else to the mux of
    // to_other, which can cost a fifth edge.
    function automatic logic [13:0] quick_step(
        input logic [4:0] from_coarse,
        input logic [3:0] from_fine,
        input logic [4:0] from_other,
        input logic [4:0] to_coarse,
        input logic [3:0] to_fine,
        input logic [4:0] to_other
    );
        logic [4:0] coarse_target;
        logic [4:0] other_target;
        coarse_target = (from_coarse[0] == to_coarse[0]) ? to_coarse : to_other;
        other_target  = (from_other[0] == to_coarse[0]) ? to_coarse : to_other;

        if (from_coarse == coarse_target && from_other == other_target)
            return {to_coarse, to_fine, to_other};
        else if (from_fine != 4'd0 && (from_coarse == coarse_target ||
                 (from_other != other_target && from_coarse[0] != to_coarse[0])))
            return {from_coarse, 4'd0, from_other};
        else if (from_fine != 4'd0)
            return {from_other, 4'd0, from_coarse};
        else if (from_other != other_target)
            return {from_coarse, 4'd0, other_target};
        else
            return {from_other, 4'd0, from_coarse};
    endfunction

    // -------------------------------------------------------------------------
    // Scan grid, toggle taps and targets
    // -------------------------------------------------------------------------

    logic [4:0]  scan_index;
    logic [4:0]  scan_position;
    logic [4:0]  next_position;
    logic [4:0]  toggle_first;
    logic [4:0]  toggle_second;
    logic [4:0]  stop_base;
    logic        stop_invert;
    logic [PATTERN_LENGTH - 1:0] expected;
    logic [RETRY_LENGTH - 1:0]   retry_expected;
    logic [4:0]  probe_low;
    logic [4:0]  probe_high;
    logic [4:0]  retry_base;
    logic [5:0]  pattern_last;
    logic [5:0]  probe_high_step;
    logic [5:0]  probe_low_step;
    logic [5:0]  sweep_first;
    logic [5:0]  hypothesis;
    logic [2:0]  hypothesis_latency;
    logic        step_odd;
    logic        pattern_seen;
    logic        upper_early_seen;
    logic        lower_early_seen;
    logic        pattern_change;
    logic [5:0]  probe_read;
    logic [5:0]  sweep_read;
    logic [3:0]  sweep_fine;
    logic [2:0]  sweep_step;
    logic [2:0]  probe_step;
    logic [2:0]  probe_index;
    logic [3:0]  sweep_code_fine;
    logic [13:0] sweep_target;
    logic [13:0] prepare_move;
    logic [13:0] probe_move;
    logic [4:0]  switch_base;
    logic        switch_up;
    logic [13:0] switch_target;
    logic [13:0] switch_move;
    logic        arrived_home;
    logic [4:0]  load_coarse;
    logic [3:0]  load_fine;
    logic [4:0]  load_other;
    logic [13:0] load_move;
    logic [13:0] reset_move;
    logic [13:0] retry_move;
    logic        load_done;
    logic [4:0]  start_coarse;
    logic [3:0]  start_fine;
    logic [4:0]  start_other;

    // Positions 2 + 3j, j = 0 to 9, one move every two edges (select, then
    // weight at step 2j). Position j is read once, at step 2j + 4, which
    // belongs to it for L of 3 and 4; tap 2, held through reset, also at 3.
    assign scan_index    = step[5:1] - 5'd2;
    assign scan_position = 5'd2 + 5'd3 * scan_index;
    assign next_position = 5'd2 + 5'd3 * step[5:1] + 5'd3;

    // toggle taps one stage outside the three stages above base, one on each
    // mux, and the two probes between them
    // Toggle taps, one on each mux, a stage outside the three stages above
    // base. Above tap 20 the stages hold two and three cells, and a crossing
    // just above base leaves base + 4 past T/2 when T is only as long as
    // the scan, so there the late toggle tap is p_x itself and the early one
    // base - 2. The first toggle tap takes the mux that the scan left idle.
    assign toggle_first  = invert ? crossing : base - 5'd1;
    assign toggle_second = invert ? crossing - 5'd5 : base + 5'd4;
    assign stop_base     = (scan_position - 5'd3 > LAST_BASE) ? LAST_BASE : scan_position - 5'd3;
    assign stop_invert   = scan_position - 5'd3 >= 5'd20 && scan_position != LAST_TAP;
    assign probe_low   = base + 5'd1;
    assign probe_high  = base + 5'd2;
    assign retry_base  = (crossing > LAST_BASE) ? LAST_BASE : crossing;

    // The eight samples that end at this edge, against the pattern, give
    // the hypothesis L = step - 8.
    assign pattern_last    = retry_up ? 6'(RETRY_LENGTH) : 6'(PATTERN_LENGTH);
    assign probe_high_step = pattern_last + 6'd1;
    assign probe_low_step  = pattern_last + 6'd3;
    assign sweep_first     = pattern_last + 6'd4;

    assign hypothesis     = step - pattern_last;
    assign hypothesis_latency = (hypothesis > 6'd7) ? 3'd7 : hypothesis[2:0];
    assign step_odd       = step[0];
    assign expected       = invert ? ~PATTERN : PATTERN;
    assign retry_expected = PATTERN[PATTERN_LENGTH - 1:PATTERN_LENGTH - RETRY_LENGTH];
    assign pattern_seen   = retry_up ? {history[RETRY_LENGTH - 2:0], early} == retry_expected
                                     : {history, early} == expected;
    assign upper_early_seen = &({history, early} | expected);
    assign lower_early_seen = &({history, early} | ~expected);
    assign pattern_change = PATTERN[PATTERN_LENGTH - 32'(step)] != PATTERN[PATTERN_LENGTH - 32'(step) + 1];

    // step of the code whose sample this edge reads
    assign probe_read  = step - 6'(latency);
    assign sweep_read  = probe_read - sweep_start;
    assign sweep_step  = 3'(step - sweep_start);
    assign probe_step  = 3'(step - sweep_first);
    assign probe_index = 3'(probe_read - sweep_first);

    // Sweeps go two codes an edge, 2, 4, 6 and 8, up or down. The first read
    // on the far side leaves the crossing within the two steps below it, and
    // tracking starts on the code between them, whose first two decisions
    // find the pair.
    assign sweep_fine      = sweep_up ? {sweep_read[2:0], 1'b1} : 4'd9 - {sweep_read[2:0], 1'b0};
    assign sweep_code_fine = sweep_up ? {sweep_step, 1'b0} + 4'd2 : 4'd8 - {sweep_step, 1'b0};

    // A sweep up starts from the whole weight on its lower tap, a sweep down
    // from the whole weight on its upper tap.
    assign sweep_target = sweep_up ? {sweep_base, 4'd0, sweep_base + 5'd1}
                                   : {sweep_base + 5'd1, 4'd0, sweep_base};
    assign prepare_move = goto_step(coarse, fine, other, sweep_target[13:9], 4'd0, sweep_target[4:0]);

    // After the pattern: probe the upper inner tap on the idle upper mux,
    // then the lower one, then sweep the stage between them upward.
    always_comb begin
        probe_move = {coarse, fine, other};
        if (step == pattern_last)
            probe_move = {coarse, fine, probe_high};
        else if (step == probe_high_step)
            probe_move = {other, fine, coarse};
        else if (step == probe_high_step + 6'd1)
            probe_move = {coarse, fine, probe_low};
        else if (step == probe_low_step)
            probe_move = {other, fine, coarse};
        else if (step >= sweep_first && step < sweep_first + 6'd4)
            probe_move = {coarse, {probe_step, 1'b0} + 4'd2, other};
    end

    // A probe read that places the crossing outside the swept stage sends
    // the sweep there: up from the upper probe, or down from the lower one.
    assign switch_base   = early ? probe_high : base;
    assign switch_up     = early;
    assign switch_target = switch_up ? {switch_base, 4'd0, switch_base + 5'd1}
                                     : {switch_base + 5'd1, 4'd0, switch_base};
    assign switch_move   = goto_step(coarse, fine, other, switch_target[13:9], 4'd0, switch_target[4:0]);

    assign arrived_home = coarse == 5'd2 && fine == 4'd0 && other == 5'd3;

    // forced and preset codes
    assign {load_coarse, load_fine, load_other}    = in_range(force_coarse, force_fine);
    assign {start_coarse, start_fine, start_other} = in_range(preset_coarse, preset_fine);

    assign load_move  = quick_step(coarse, fine, other, load_coarse, load_fine, load_other);
    assign reset_move = quick_step(coarse, fine, other, 5'd2, 4'd0, 5'd3);
    assign retry_move = goto_step(coarse, fine, other, base - 5'd1, 4'd0, base + 5'd4);
    assign load_done  = load_move == {load_coarse, load_fine, load_other};

    // -------------------------------------------------------------------------
    // Next state
    // -------------------------------------------------------------------------

    always_comb begin
        {coarse_next, fine_next, other_next} = {coarse, fine, other};
        state_next           = state;
        step_next            = (step == 6'h3f) ? step : step + 6'd1;
        crossing_next        = crossing;
        base_next            = base;
        previous_class1_next = previous_class1;
        first_sample_next    = first_sample;
        second_sample_next   = second_sample;
        plan_next            = plan;
        sweep_base_next      = sweep_base;
        sweep_up_next        = sweep_up;
        sweep_start_next     = sweep_start;
        latency_next         = latency;
        cal_fail_next        = cal_fail;
        fail_reason_next     = fail_reason;
        retried_next         = retried;
        wrap_count_next      = wrap_count;
        preset_start_next    = preset_start;
        upper_early_next     = upper_early;
        invert_next          = invert;
        retry_up_next        = retry_up;

        case (state)

            // reset code held while the logic is disabled or has failed
            IDLE, FAIL: begin
                step_next = 6'd0;
                {coarse_next, fine_next, other_next} = reset_move;
            end

            HOME: begin
                step_next = 6'd0;
                if (arrived_home)
                    state_next = HOLD;
                else
                    {coarse_next, fine_next, other_next} = reset_move;
            end

            // Tap 2 stays two more edges, so that the first reads of the scan
            // belong to it at the largest L.
            HOLD: begin
                if (step == 6'd1) begin
                    state_next = SCAN;
                    step_next  = 6'd1;
                end
            end

            SCAN: begin
                // The read at step 3 belongs to tap 2 at every L, the read at
                // step 4 to tap 2 at L of 3 and 4 and to tap 5 at L = 2, whose
                // next read belongs to tap 8. Either read early makes the
                // first position early, so that L = 2 still sees a crossing
                // between taps 2 and 8.
                if (step == 6'd3) begin
                    first_sample_next = early;
                end else if (step == 6'd4) begin
                    previous_class1_next = first_sample || early;
                    second_sample_next   = early;
                end else if (step >= 6'd6 && !step_odd) begin
                    previous_class1_next = early;
                    if (!early && previous_class1) begin
                        // the crossing lies above the last early position
                        state_next    = LATENCY;
                        step_next     = 6'd1;
                        crossing_next = scan_position;
                        base_next     = stop_base;
                        invert_next   = stop_invert;
                        retried_next  = 1'b0;
                        retry_up_next = 1'b0;
                        upper_early_next = 1'b0;
                        // pattern step 0: the idle mux to the first toggle tap
                        other_next    = stop_invert ? scan_position : stop_base - 5'd1;
                    end else if (step == SCAN_END) begin
                        state_next       = FAIL;
                        cal_fail_next    = 1'b1;
                        fail_reason_next = REASON_CROSSING;
                    end
                end

                // one move every two edges, select then weight, up to tap 29
                if (state_next == SCAN && step <= 6'd18) begin
                    if (step_odd)
                        other_next = next_position;
                    else if (step != 6'd0)
                        {coarse_next, other_next} = {other, coarse};
                end
            end

            // The weight goes to the lower toggle tap, whose mux the scan left
            // idle, and alternates with the upper one; the step that matches
            // the pattern gives L.
            LATENCY: begin
                if (step == 6'd1)
                    {coarse_next, other_next} = {other, coarse};
                else if (step == 6'd2)
                    other_next = toggle_second;
                else if (step < pattern_last) begin
                    if (pattern_change) {coarse_next, other_next} = {other, coarse};
                end else
                    {coarse_next, fine_next, other_next} = probe_move;

                // A retry is taken for L = 2, whose upper toggle tap reads
                // early when the crossing lies above it, or reads either way
                // when the crossing lies within noise of it while the lower
                // tap reads early throughout. At L of 3 and 4 the upper tap
                // lies a stage above the crossing and neither happens.
                if (hypothesis == 6'd2 && (upper_early_seen || (lower_early_seen && !invert)))
                    upper_early_next = 1'b1;

                if (step > pattern_last) begin
                    if (pattern_seen) begin
                        if (hypothesis >= 6'(MIN_L) && hypothesis <= 6'(MAX_L) && !retry_up ||
                            hypothesis == 6'd2) begin
                            state_next         = FINE;
                            latency_next       = hypothesis_latency;
                            plan_next          = PLAN_PROBE;
                            // At L = 2 each scan read saw the next position,
                            // so the crossing lies above p_x, below the upper
                            // toggle tap that read late, unless tap 5 read
                            // late at step 4 and the crossing lies below it.
                            if (hypothesis == 6'd2 && !retried && !invert && crossing != LAST_TAP &&
                                !(crossing == 5'd5 && !second_sample)) begin
                                plan_next       = PLAN_PREPARE;
                                sweep_base_next = crossing;
                                sweep_up_next   = 1'b1;
                            end
                        end else begin
                            state_next       = FAIL;
                            cal_fail_next    = 1'b1;
                            fail_reason_next = REASON_LATENCY;
                            latency_next     = hypothesis_latency;
                        end
                    end else if (hypothesis == (retry_up ? 6'd2 : HYPOTHESES)) begin
                        if (!retried && upper_early) begin
                            state_next    = RETRY;
                            base_next     = retry_base;
                            invert_next   = 1'b0;
                            retry_up_next = 1'b1;
                        end else if (!retried && invert) begin
                            state_next    = RETRY;
                            invert_next   = 1'b0;
                        end else begin
                            state_next       = FAIL;
                            cal_fail_next    = 1'b1;
                            fail_reason_next = REASON_DETECTOR;
                        end
                    end
                end
            end

            // The pattern once more on the taps a stage outside the bracket:
            // one scan position higher when the late toggle read early (L is
            // 2), or on the same bracket when p_x, the late toggle above tap
            // 20, lay within noise of the crossing.
            RETRY: begin
                {coarse_next, fine_next, other_next} = retry_move;
                if (retry_move == {toggle_first, 4'd0, toggle_second}) begin
                    state_next   = LATENCY;
                    step_next    = 6'd2;
                    retried_next = 1'b1;
                end
            end

            // Probes of the two taps inside the bracket and a sweep of the
            // stage between them go out before their reads; a read that
            // places the crossing in another stage sweeps that stage instead.
            FINE: begin
                case (plan)
                    PLAN_PROBE: begin
                        {coarse_next, fine_next, other_next} = probe_move;

                        if ((probe_read == probe_high_step && early) || (probe_read == probe_low_step && !early)) begin
                            {coarse_next, fine_next, other_next} = switch_move;
                            sweep_base_next  = switch_base;
                            sweep_up_next    = switch_up;
                            sweep_start_next = step + 6'd1;
                            plan_next        = (switch_move == switch_target) ? PLAN_SWEEP : PLAN_PREPARE;
                        end else if (probe_read >= sweep_first && probe_read < sweep_first + 6'd4) begin
                            if (!early || probe_read == sweep_first + 6'd3) begin
                                state_next = TRACK;
                                {coarse_next, fine_next, other_next} =
                                    {probe_low, early ? 4'd9 : {probe_index, 1'b1}, probe_high};
                            end
                        end
                    end

                    PLAN_PREPARE: begin
                        {coarse_next, fine_next, other_next} = prepare_move;
                        if (prepare_move == sweep_target) begin
                            plan_next        = PLAN_SWEEP;
                            sweep_start_next = step + 6'd1;
                        end
                    end

                    default: begin
                        if (step >= sweep_start && step - sweep_start < 6'd4)
                            {coarse_next, fine_next, other_next} =
                                {sweep_base, sweep_code_fine, sweep_base + 5'd1};

                        // The first read on the far side ends the sweep there. A
                        // sweep up that ends early below p_x goes on with the
                        // next stage, which only a bracket held at tap 28 has.
                        if (probe_read >= sweep_start && sweep_read < 6'd4) begin
                            if (early && sweep_up && sweep_read == 6'd3 && sweep_base + 5'd1 < crossing) begin
                                plan_next       = PLAN_PREPARE;
                                sweep_base_next = sweep_base + 5'd1;
                                {coarse_next, fine_next, other_next} =
                                    {sweep_base + 5'd1, 4'd0, sweep_base};
                            end else if (early != sweep_up || sweep_read == 6'd3) begin
                                state_next = TRACK;
                                {coarse_next, fine_next, other_next} =
                                    {sweep_base,
                                     (early != sweep_up) ? sweep_fine : (sweep_up ? 4'd9 : 4'd1),
                                     sweep_base + 5'd1};
                            end
                        end
                    end
                endcase
            end

            TRACK: begin
                step_next = 6'd0;
                {coarse_next, fine_next, other_next} = {track_coarse, track_fine, track_other};
                if (track_wrap || track_recalibrate) begin
                    state_next   = HOME;
                    retried_next = 1'b0;
                end
                if (track_wrap)
                    wrap_count_next = (wrap_count == 4'hf) ? wrap_count : wrap_count + 4'd1;
            end

            // tracking starts on the edge that completes the forced code
            LOAD: begin
                step_next = 6'd0;
                {coarse_next, fine_next, other_next} = load_move;
                if (load_done) begin
                    state_next   = TRACK;
                    latency_next = accepted(force_latency);
                end
            end

            default: begin
                state_next = FAIL;
                step_next  = 6'd0;
            end
        endcase

        // A preset start jumps to its code in one edge, selects and weights
        // together. Nothing is sampled before that edge, and the tracker reads
        // its first samples L edges after it.
        if (first_edge && preset_enable) begin
            {coarse_next, fine_next, other_next} = {start_coarse, start_fine, start_other};
            state_next        = TRACK;
            step_next         = 6'd0;
            latency_next      = accepted(preset_latency);
            preset_start_next = 1'b1;
        end

        // A forced load or a return to the reset code takes its first move on
        // the CONTROL write edge. In tracking the code is held for that edge,
        // so that any move on an edge leaving tracking is the tracker's own
        // and stays under the spacing and step checks.
        if (restart) begin
            {coarse_next, fine_next, other_next} = {coarse, fine, other};
            state_next         = !restart_enable ? IDLE : restart_force ? LOAD : HOME;
            step_next          = 6'd0;
            retried_next       = 1'b0;
            cal_fail_next      = 1'b0;
            fail_reason_next   = REASON_NONE;
            wrap_count_next    = 4'd0;
            latency_next       = DESIGN_L;
            preset_start_next  = 1'b0;

            if (!tracking && !restart_enable) begin
                {coarse_next, fine_next, other_next} = reset_move;
            end else if (!tracking && restart_force) begin
                {coarse_next, fine_next, other_next} = load_move;
                if (load_done) begin
                    state_next   = TRACK;
                    latency_next = accepted(force_latency);
                end
            end
        end
    end

    assign tracking = state == TRACK;

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------

    // Reset code (2, 0): weight on tap 2, odd mux idle on tap 3. The scan
    // starts on the first edge after the reset synchroniser.
    always_ff @(posedge lclk or negedge rst_n) begin
        if (!rst_n) begin
            coarse          <= 5'd2;
            fine            <= 4'd0;
            other           <= 5'd3;
            state           <= SCAN;
            step            <= 6'd1;
            crossing        <= 5'd0;
            base            <= 5'd0;
            previous_class1 <= 1'b0;
            first_sample    <= 1'b0;
            second_sample   <= 1'b0;
            history         <= '0;
            upper_early     <= 1'b0;
            invert          <= 1'b0;
            retry_up        <= 1'b0;
            plan            <= PLAN_PROBE;
            sweep_base      <= 5'd0;
            sweep_up        <= 1'b0;
            sweep_start     <= 6'd0;
            latency         <= DESIGN_L;
            cal_fail        <= 1'b0;
            fail_reason     <= REASON_NONE;
            retried         <= 1'b0;
            wrap_count      <= 4'd0;
            first_edge      <= 1'b1;
            preset_start    <= 1'b0;
        end else begin
            coarse          <= coarse_next;
            fine            <= fine_next;
            other           <= other_next;
            state           <= state_next;
            step            <= step_next;
            crossing        <= crossing_next;
            base            <= base_next;
            previous_class1 <= previous_class1_next;
            first_sample    <= first_sample_next;
            second_sample   <= second_sample_next;
            history         <= {history[PATTERN_LENGTH - 3:0], early};
            upper_early     <= upper_early_next;
            invert          <= invert_next;
            retry_up        <= retry_up_next;
            plan            <= plan_next;
            sweep_base      <= sweep_base_next;
            sweep_up        <= sweep_up_next;
            sweep_start     <= sweep_start_next;
            latency         <= latency_next;
            cal_fail        <= cal_fail_next;
            fail_reason     <= fail_reason_next;
            retried         <= retried_next;
            wrap_count      <= wrap_count_next;
            first_edge      <= 1'b0;
            preset_start    <= preset_start_next;
        end
    end

endmodule

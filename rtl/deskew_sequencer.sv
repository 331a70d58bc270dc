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
    output logic       shifted,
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
    localparam logic [3:0] RETURN  = 4'd4;
    localparam logic [3:0] LATENCY = 4'd5;
    localparam logic [3:0] STAGE   = 4'd6;
    localparam logic [3:0] FINE    = 4'd7;
    localparam logic [3:0] TRACK   = 4'd8;
    localparam logic [3:0] LOAD    = 4'd9;
    localparam logic [3:0] FAIL    = 4'd10;

    localparam logic [1:0] REASON_NONE     = 2'd0;
    localparam logic [1:0] REASON_CROSSING = 2'd1;
    localparam logic [1:0] REASON_LATENCY  = 2'd2;
    localparam logic [1:0] REASON_DETECTOR = 2'd3;

    localparam logic [4:0] LAST_TAP = 5'd29;
    localparam logic [2:0] DESIGN_L = 3'd3;

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------

    logic [5:0] step;
    logic [4:0] crossing;        // p_x
    logic [4:0] stage;           // k
    logic       previous_class1;
    logic       first_one;
    logic       stage_above;     // p_x - 1 is class 1
    logic       pattern_ok;
    logic [2:0] down_count;
    logic [2:0] up_count;
    logic       first_edge;

    logic [3:0] state_next;
    logic [5:0] step_next;
    logic [4:0] crossing_next;
    logic [4:0] stage_next;
    logic       previous_class1_next;
    logic       first_one_next;
    logic       stage_above_next;
    logic       pattern_ok_next;
    logic [2:0] down_count_next;
    logic [2:0] up_count_next;
    logic [2:0] latency_next;
    logic       cal_fail_next;
    logic [1:0] fail_reason_next;
    logic       shifted_next;
    logic [3:0] wrap_count_next;
    logic       preset_start_next;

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
        else if (from_fine != 4'd0)
            return {from_coarse, 4'd0, from_other};
        else if (from_coarse == to_coarse)
            return {from_coarse, 4'd0, to_other};
        else if (((from_coarse ^ to_coarse) & 5'd1) != 5'd0 && from_other != to_coarse)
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
    // Scan grid and targets
    // -------------------------------------------------------------------------

    logic        step_odd;
    logic [4:0]  step_half;
    logic [4:0]  grid_base;
    logic [5:0]  scan_last_step;
    logic [4:0]  scan_index;
    logic [4:0]  scan_position;
    logic [4:0]  next_position;
    logic [4:0]  home_coarse;
    logic [4:0]  home_other;
    logic [4:0]  load_coarse;
    logic [3:0]  load_fine;
    logic [4:0]  load_other;
    logic [4:0]  below;
    logic        arrived_home;
    logic [13:0] load_move;
    logic [13:0] reset_move;
    logic        load_done;
    logic        pattern_final;
    logic [2:0]  up_final;
    logic [4:0]  start_coarse;
    logic [3:0]  start_fine;
    logic [4:0]  start_other;
    logic [2:0]  start_latency;

    // positions base + 3j, j = 0 to 9 (first grid) or 8 (shifted grid)
    assign step_odd       = step[0];
    assign step_half      = step[5:1];
    assign grid_base      = shifted ? 5'd3 : 5'd2;
    assign scan_last_step = shifted ? 6'd20 : 6'd22;
    assign scan_index     = step_odd ? step_half - 5'd1 : step_half - 5'd2;
    assign scan_position  = grid_base + 5'd3 * scan_index;
    assign next_position  = grid_base + 5'd3 * step_half + 5'd3;
    assign below          = crossing - 5'd3;

    assign home_coarse   = grid_base;
    assign home_other    = grid_base + 5'd1;
    assign arrived_home  = coarse == home_coarse && fine == 4'd0 && other == home_other;

    // forced and preset codes, with L of a preset inside the window that
    // calibration accepts
    assign {load_coarse, load_fine, load_other}    = in_range(force_coarse, force_fine);
    assign {start_coarse, start_fine, start_other} = in_range(preset_coarse, preset_fine);
    assign start_latency = (preset_latency < 3'd2) ? 3'd2 :
                           (preset_latency > 3'd5) ? 3'd5 : preset_latency;

    assign load_move  = quick_step(coarse, fine, other, load_coarse, load_fine, load_other);
    assign reset_move = quick_step(coarse, fine, other, 5'd2, 4'd0, 5'd3);
    assign load_done  = load_move == {load_coarse, load_fine, load_other};

    // latency count: s(c + 1), s(c + 2) read 0, s(c + 3) to s(c + 6) read 1,
    // s(c + 7) to s(c + 10) read 0, with c the edge of step 2
    assign pattern_final = pattern_ok && !early;
    assign up_final      = (up_count != 3'd0) ? up_count : (!early ? 3'd6 : 3'd0);

    // -------------------------------------------------------------------------
    // Next state
    // -------------------------------------------------------------------------

    always_comb begin
        {coarse_next, fine_next, other_next} = {coarse, fine, other};
        state_next           = state;
        step_next            = step + 6'd1;
        crossing_next        = crossing;
        stage_next           = stage;
        previous_class1_next = previous_class1;
        first_one_next       = first_one;
        stage_above_next     = stage_above;
        pattern_ok_next      = pattern_ok;
        down_count_next      = down_count;
        up_count_next        = up_count;
        latency_next         = latency;
        cal_fail_next        = cal_fail;
        fail_reason_next     = fail_reason;
        shifted_next         = shifted;
        wrap_count_next      = wrap_count;
        preset_start_next    = preset_start;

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
                    {coarse_next, fine_next, other_next} =
                        goto_step(coarse, fine, other, home_coarse, 4'd0, home_other);
            end

            // The base position stays four edges, so that the samples the
            // scan reads belong to it.
            HOLD: begin
                if (step == 6'd1) begin
                    state_next           = SCAN;
                    step_next            = 6'd1;
                    previous_class1_next = 1'b0;
                    first_one_next       = 1'b0;
                end
            end

            SCAN: begin
                // samples three edges after a position's weight edge: tap
                // 2 (weighted through reset) at edge 3, position j at 2j + 3
                // and 2j + 4
                if (step == 6'd3) begin
                    previous_class1_next = early;
                end else if (step >= 6'd5 && step_odd) begin
                    first_one_next = early;
                    if (!early && previous_class1) begin
                        state_next    = LATENCY;
                        crossing_next = scan_position;
                    end
                end else if (step >= 6'd6 && !step_odd) begin
                    previous_class1_next = first_one && early;
                    if (!early && first_one && previous_class1) begin
                        state_next    = LATENCY;
                        crossing_next = scan_position;
                    end else if (step == scan_last_step) begin
                        state_next       = FAIL;
                        cal_fail_next    = 1'b1;
                        fail_reason_next = REASON_CROSSING;
                    end
                end

                // end of the scan: weight back to p_x, the select first
                // where its mux has moved on
                if (state_next == LATENCY) begin
                    pattern_ok_next = 1'b1;
                    down_count_next = 3'd0;
                    up_count_next   = 3'd0;
                    step_next       = 6'd1;
                    if (coarse == scan_position) begin
                        // weight already there
                    end else if (other == scan_position) begin
                        {coarse_next, other_next} = {other, coarse};
                    end else begin
                        other_next = scan_position;
                        state_next = RETURN;
                    end
                end else if (state_next == SCAN) begin
                    // one move every two edges, select then weight
                    if (step_odd && step < scan_last_step - 6'd4)
                        other_next = next_position;
                    else if (!step_odd && step != 6'd0 && step <= scan_last_step - 6'd4)
                        {coarse_next, other_next} = {other, coarse};
                end
            end

            RETURN: begin
                {coarse_next, other_next} = {other, coarse};
                state_next = LATENCY;
                step_next  = 6'd1;
            end

            LATENCY: begin
                case (step)
                    6'd1:  other_next = below;
                    6'd2:  {coarse_next, other_next} = {other, coarse};
                    6'd6:  {coarse_next, other_next} = {other, coarse};
                    6'd7:  other_next = crossing - 5'd1;
                    6'd10: {coarse_next, other_next} = {other, coarse};
                    6'd11: other_next = crossing - 5'd2;
                    default: ;
                endcase

                if (step >= 6'd3) begin
                    if (step <= 6'd4 || step >= 6'd9)
                        pattern_ok_next = pattern_ok && !early;
                    else
                        pattern_ok_next = pattern_ok && early;
                    if (down_count == 3'd0 && step <= 6'd8 && early)
                        down_count_next = 3'(step - 6'd2);
                    if (up_count == 3'd0 && step >= 6'd7 && !early)
                        up_count_next = 3'(step - 6'd6);
                end

                if (step == 6'd12) begin
                    if (pattern_final) begin
                        {coarse_next, other_next} = {other, coarse};
                        latency_next = DESIGN_L;
                        state_next   = STAGE;
                    end else begin
                        latency_next = down_count;
                        if (down_count != 3'd0 && down_count == up_final && down_count != DESIGN_L) begin
                            state_next       = FAIL;
                            cal_fail_next    = 1'b1;
                            fail_reason_next = REASON_LATENCY;
                        end else if (!shifted) begin
                            state_next   = HOME;
                            shifted_next = 1'b1;
                        end else begin
                            state_next       = FAIL;
                            cal_fail_next    = 1'b1;
                            fail_reason_next = REASON_DETECTOR;
                        end
                    end
                end
            end

            // p_x - 1 read at steps 13 and 14, p_x - 2 at 15 and 16
            STAGE: begin
                case (step)
                    6'd13: first_one_next = early;
                    6'd14: stage_above_next = first_one && early;
                    6'd15: begin
                        first_one_next = early;
                        if (stage_above) begin
                            stage_next = crossing - 5'd1;
                            {coarse_next, other_next} = {other, coarse};
                        end
                    end
                    default: begin
                        state_next = FINE;
                        if (stage_above) begin
                            other_next = crossing;
                        end else if (first_one && early) begin
                            stage_next = crossing - 5'd2;
                        end else begin
                            stage_next = below;
                            other_next = below;
                        end
                    end
                endcase
            end

            // fine codes 2, 4, 6, 8 applied at steps 17 to 20 and read at
            // steps 20 to 23; the code ends one above the last that read 1
            FINE: begin
                case (step)
                    6'd17: {coarse_next, fine_next, other_next} = {stage, 4'd2, stage + 5'd1};
                    6'd18: fine_next = 4'd4;
                    6'd19: fine_next = 4'd6;
                    6'd20: fine_next = early ? 4'd8 : 4'd1;
                    6'd21: if (!early) fine_next = 4'd3;
                    6'd22: if (!early) fine_next = 4'd5;
                    default: fine_next = early ? 4'd9 : 4'd7;
                endcase
                if (!early || step == 6'd23)
                    if (step >= 6'd20) state_next = TRACK;
            end

            TRACK: begin
                step_next = 6'd0;
                {coarse_next, fine_next, other_next} = {track_coarse, track_fine, track_other};
                if (track_wrap) begin
                    state_next      = HOME;
                    shifted_next    = 1'b0;
                    wrap_count_next = (wrap_count == 4'hf) ? wrap_count : wrap_count + 4'd1;
                end
            end

            // tracking starts on the edge that completes the forced code
            LOAD: begin
                step_next = 6'd0;
                {coarse_next, fine_next, other_next} = load_move;
                if (load_done) begin
                    state_next   = TRACK;
                    latency_next = force_latency;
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
            latency_next      = start_latency;
            preset_start_next = 1'b1;
        end

        // A forced load or a return to the reset code takes its first move on
        // the CONTROL write edge. In tracking the code is held for that edge,
        // so that any move on an edge leaving tracking is the tracker's own
        // and stays under the spacing and step checks.
        if (restart) begin
            {coarse_next, fine_next, other_next} = {coarse, fine, other};
            state_next       = !restart_enable ? IDLE : restart_force ? LOAD : HOME;
            step_next        = 6'd0;
            shifted_next     = 1'b0;
            cal_fail_next    = 1'b0;
            fail_reason_next = REASON_NONE;
            wrap_count_next  = 4'd0;
            latency_next     = DESIGN_L;
            preset_start_next = 1'b0;

            if (!tracking && !restart_enable) begin
                {coarse_next, fine_next, other_next} = reset_move;
            end else if (!tracking && restart_force) begin
                {coarse_next, fine_next, other_next} = load_move;
                if (load_done) begin
                    state_next   = TRACK;
                    latency_next = force_latency;
                end
            end
        end
    end

    assign tracking = state == TRACK;

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------

    // reset code (2, 0): weight on tap 2, odd mux idle on tap 3
    always_ff @(posedge lclk or negedge rst_n) begin
        if (!rst_n) begin
            coarse          <= 5'd2;
            fine            <= 4'd0;
            other           <= 5'd3;
            state           <= SCAN;
            step            <= 6'd0;
            crossing        <= 5'd0;
            stage           <= 5'd0;
            previous_class1 <= 1'b0;
            first_one       <= 1'b0;
            stage_above     <= 1'b0;
            pattern_ok      <= 1'b0;
            down_count      <= 3'd0;
            up_count        <= 3'd0;
            latency         <= DESIGN_L;
            cal_fail        <= 1'b0;
            fail_reason     <= REASON_NONE;
            shifted         <= 1'b0;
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
            stage           <= stage_next;
            previous_class1 <= previous_class1_next;
            first_one       <= first_one_next;
            stage_above     <= stage_above_next;
            pattern_ok      <= pattern_ok_next;
            down_count      <= down_count_next;
            up_count        <= up_count_next;
            latency         <= latency_next;
            cal_fail        <= cal_fail_next;
            fail_reason     <= fail_reason_next;
            shifted         <= shifted_next;
            wrap_count      <= wrap_count_next;
            first_edge      <= 1'b0;
            preset_start    <= preset_start_next;
        end
    end

endmodule

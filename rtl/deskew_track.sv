// =============================================================================
// deskew_track.sv              vote, dead band, carry and lock of the code
// =============================================================================

`timescale 1ns / 1ps

module deskew_track (
    input  logic       lclk,
    input  logic       rst_n,
    input  logic       active,
    input  logic       restart,
    input  logic       lost_clear,
    input  logic       early,
    input  logic [2:0] latency,
    input  logic [1:0] vote_length,
    input  logic [4:0] coarse,
    input  logic [3:0] fine,
    input  logic [4:0] other,
    output logic [4:0] coarse_next,
    output logic [3:0] fine_next,
    output logic [4:0] other_next,
    output logic       wrap,
    output logic       recalibrate,
    output logic       lock,
    output logic       lost,
    output logic       unhealthy,
    output logic       roaming,
    output logic       vote_start,
    output logic [8:0] pair_low,
    output logic [8:0] pair_high
);

    localparam logic [4:0] LAST_TAP      = 5'd29;
    localparam logic [8:0] TOP_CODE      = {LAST_TAP, 4'd0};
    localparam logic [2:0] OUTWARD_LIMIT = 3'd7;
    localparam logic [5:0] UNLOCK_RUN    = 6'd3;    // moves in a row that clear lock
    localparam logic [5:0] LOST_RUN      = 6'd40;
    localparam logic [6:0] HEALTH_WINDOW = 7'd127;  // decisions 0 to 127
    localparam logic [6:0] HEALTH_LIMIT  = 7'd26;   // outward decisions at each code

    typedef enum logic [1:0] {
        CARRY_NONE,
        CARRY_UP,
        CARRY_DOWN
    } carry_t;

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------

    carry_t     carry;
    carry_t     carry_next;
    logic [3:0] age;
    logic [3:0] age_next;
    logic [2:0] votes;
    logic [2:0] ups;
    logic       last_up;
    logic       last_valid;
    logic [2:0] outward_count;
    logic [5:0] run;
    logic [5:0] run_next;
    logic [6:0] health_count;
    logic [6:0] low_outward;
    logic [6:0] high_outward;

    // -------------------------------------------------------------------------
    // Decision
    // -------------------------------------------------------------------------

    logic [2:0] wait_cycles;
    logic [2:0] samples;
    logic [2:0] total_ups;
    logic       sample_valid;
    logic       decide;
    logic       vote_up;
    logic       unanimous;
    logic [8:0] code;
    logic [8:0] code_above;
    logic [8:0] code_below;
    logic       in_pair;
    logic       outward;
    logic       leave;
    logic       band_hold;
    logic       counted;
    logic       move;
    logic       reversal;
    logic       lost_set;
    logic       unlock;
    logic       health_end;
    logic       health_fault;

    assign wait_cycles = (latency == 3'd0) ? 3'd1 : latency;

    always_comb begin
        case (vote_length)
            2'd1:    samples = 3'd1;
            2'd2:    samples = 3'd5;
            default: samples = 3'd3;
        endcase
    end

    assign sample_valid = active && carry == CARRY_NONE && age >= {1'b0, wait_cycles};
    assign decide       = sample_valid && votes == samples - 3'd1;
    assign total_ups    = ups + {2'd0, early};
    assign vote_up      = {total_ups, 1'b0} > {1'b0, samples};
    assign unanimous    = total_ups == samples || total_ups == 3'd0;
    assign vote_start   = sample_valid && votes == 3'd0;

    assign code       = {coarse, fine};
    assign code_above = (fine == 4'd9) ? {coarse + 5'd1, 4'd0} : {coarse, fine + 4'd1};
    assign code_below = (fine == 4'd0) ? {coarse - 5'd1, 4'd9} : {coarse, fine - 4'd1};

    // In lock the code leaves its pair on a net count of eight unanimous
    // outward votes, each inward vote taking one back. A split outward vote
    // is held and leaves the count as it is, because a code on the threshold
    // splits its samples and would otherwise leave once in 256 visits. Once
    // out, the code moves on every decision until the next reversal makes a
    // new pair. Lock holds for a move or two, as a slow drift makes them, and
    // clears on the third move in a row, counted from the one that leaves.
    assign in_pair   = lock && !roaming;
    assign outward   = in_pair && (vote_up ? code == pair_high : code == pair_low);
    assign leave     = outward && unanimous && outward_count == OUTWARD_LIMIT;
    assign band_hold = decide && outward && !leave;
    assign counted   = decide && !band_hold;
    assign wrap      = counted && (vote_up ? code == TOP_CODE : code == 9'd0);
    assign move      = counted && !wrap && !health_fault;
    assign reversal  = move && last_valid && vote_up != last_up;
    assign lost_set  = move && run_next == LOST_RUN;
    assign unlock    = move && run_next == UNLOCK_RUN;

    // Health: over 128 decisions in lock, the outward decisions at each code
    // of the pair. A working detector puts them on one code at most; a dead
    // one on both, and the loop then calibrates again.
    assign health_end   = decide && lock && health_count == HEALTH_WINDOW;
    // Single-sample votes (a test setting) read each sample as a decision,
    // and the count is not armed for them.
    assign health_fault = health_end && samples != 3'd1 &&
                          (low_outward + {6'd0, outward && code == pair_low}) >= HEALTH_LIMIT &&
                          (high_outward + {6'd0, outward && code == pair_high}) >= HEALTH_LIMIT;
    assign recalibrate  = health_fault;

    // -------------------------------------------------------------------------
    // Next code and carry sequence
    // -------------------------------------------------------------------------

    // A carry up moves the whole weight to tap coarse + 1 now and points the
    // idle mux above it next cycle. A carry down points the idle mux at tap
    // coarse - 1 now and moves the weight next cycle. Tap 29 keeps its idle
    // mux on tap 28.
    always_comb begin
        coarse_next = coarse;
        fine_next   = fine;
        other_next  = other;
        carry_next  = CARRY_NONE;
        age_next    = (age == 4'hf) ? age : age + 4'd1;

        if (!active) begin
            age_next = 4'd1;
        end else if (carry == CARRY_UP) begin
            other_next = (coarse == LAST_TAP) ? LAST_TAP - 5'd1 : coarse + 5'd1;
        end else if (carry == CARRY_DOWN) begin
            coarse_next = coarse - 5'd1;
            fine_next   = 4'd9;
            other_next  = coarse;
            age_next    = 4'd1;
        end else if (move && vote_up) begin
            age_next = 4'd1;
            if (fine == 4'd9) begin
                coarse_next = coarse + 5'd1;
                fine_next   = 4'd0;
                other_next  = coarse;
                carry_next  = CARRY_UP;
            end else begin
                fine_next = fine + 4'd1;
            end
        end else if (move) begin
            if (fine == 4'd0) begin
                other_next = coarse - 5'd1;
                carry_next = CARRY_DOWN;
                age_next   = 4'd0;
            end else begin
                fine_next = fine - 4'd1;
                age_next  = 4'd1;
            end
        end
    end

    always_comb begin
        if (!move)
            run_next = run;
        else if (!last_valid || vote_up != last_up || leave)
            run_next = 6'd1;
        else
            run_next = (run == LOST_RUN) ? run : run + 6'd1;
    end

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------

    always_ff @(posedge lclk or negedge rst_n) begin
        if (!rst_n) begin
            carry          <= CARRY_NONE;
            age            <= 4'd0;
            votes          <= 3'd0;
            ups            <= 3'd0;
            last_up        <= 1'b0;
            last_valid     <= 1'b0;
            outward_count  <= 3'd0;
            run            <= 6'd0;
            health_count   <= 7'd0;
            low_outward    <= 7'd0;
            high_outward   <= 7'd0;
            lock           <= 1'b0;
            lost           <= 1'b0;
            unhealthy      <= 1'b0;
            roaming        <= 1'b0;
            pair_low       <= 9'd0;
            pair_high      <= 9'd0;
        end else begin
            carry <= carry_next;
            age   <= age_next;

            // votes
            if (decide || !sample_valid) begin
                votes <= 3'd0;
                ups   <= 3'd0;
            end else begin
                votes <= votes + 3'd1;
                ups   <= total_ups;
            end

            // direction history
            if (!active) begin
                last_valid <= 1'b0;
                run        <= 6'd0;
            end else if (move) begin
                last_up        <= vote_up;
                last_valid     <= 1'b1;
                run            <= run_next;
            end

            // dead band, net of inward votes
            if (!active || !in_pair || (decide && leave))
                outward_count <= 3'd0;
            else if (band_hold && unanimous)
                outward_count <= outward_count + 3'd1;
            else if (decide && !band_hold && outward_count != 3'd0)
                outward_count <= outward_count - 3'd1;

            // Health window, from the edge that asserts lock or makes a new
            // pair, so that a step's outward votes fall on one code of one
            // pair.
            if (!lock || health_end || (reversal && (vote_up ? code : code_below) != pair_low)) begin
                health_count <= 7'd0;
                low_outward  <= 7'd0;
                high_outward <= 7'd0;
            end else if (decide) begin
                health_count <= health_count + 7'd1;
                if (outward && code == pair_low)  low_outward  <= low_outward + 7'd1;
                if (outward && code == pair_high) high_outward <= high_outward + 7'd1;
            end

            // loss of lock, sticky; a new loss wins over a clear on one edge
            if (restart)
                lost <= 1'b0;
            else if (active && (lost_set || health_fault))
                lost <= 1'b1;
            else if (lost_clear)
                lost <= 1'b0;

            // cause of the loss, with lost
            if (restart)
                unhealthy <= 1'b0;
            else if (active && health_fault)
                unhealthy <= 1'b1;
            else if (lost_clear)
                unhealthy <= 1'b0;

            // Lock on a reversal of two majority decisions, with its two
            // codes as the pair; a reversal after leaving the pair makes the
            // new one. A failed health count leaves tracking, so lock comes
            // back only after a new calibration.
            if (!active || wrap || unlock || lost_set || health_fault) begin
                lock    <= 1'b0;
                roaming <= 1'b0;
            end else if (reversal) begin
                lock      <= 1'b1;
                roaming   <= 1'b0;
                pair_low  <= vote_up ? code       : code_below;
                pair_high <= vote_up ? code_above : code;
            end else if (decide && leave) begin
                roaming <= 1'b1;
            end
        end
    end

endmodule

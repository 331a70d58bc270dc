// =============================================================================
// deskew_track.sv              vote, dead band, carry and lock of the code
// =============================================================================

`timescale 1ns / 1ps

module deskew_track (
    input  logic       lclk,
    input  logic       rst_n,
    input  logic       early,
    input  logic [4:0] preset_coarse,
    input  logic [3:0] preset_fine,
    input  logic [2:0] latency,
    output logic [4:0] coarse,
    output logic [3:0] fine,
    output logic       point_down,
    output logic [4:0] coarse_next,
    output logic [3:0] fine_next,
    output logic       point_down_next,
    output logic       lock,
    output logic       lost
);

    localparam logic [4:0] LAST_TAP      = 5'd29;
    localparam logic [2:0] OUTWARD_LIMIT = 3'd7;
    localparam logic [4:0] LOST_RUN      = 5'd16;

    typedef enum logic [1:0] {
        CARRY_NONE,
        CARRY_UP,
        CARRY_DOWN
    } carry_t;

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------

    logic       loading;
    carry_t     carry,       carry_next;
    logic [3:0] age,         age_next;
    logic [1:0] votes;
    logic [1:0] ups;
    logic       last_up;
    logic       last_valid;
    logic [2:0] outward_count;
    logic [4:0] run,         run_next;
    logic [8:0] pair_low;
    logic [8:0] pair_high;

    // -------------------------------------------------------------------------
    // Decision
    // -------------------------------------------------------------------------

    logic [2:0] wait_cycles;
    logic       sample_valid;
    logic       decide;
    logic       vote_up;
    logic [8:0] code;
    logic [4:0] coarse_above;
    logic [3:0] fine_above;
    logic [8:0] code_above;
    logic [8:0] code_below;
    logic       saturated;
    logic       outward;
    logic       unanimous;
    logic       leave;
    logic       band_hold;
    logic       counted;
    logic       reversal;
    logic       move;
    logic [4:0] load_coarse;
    logic [3:0] load_fine;

    assign wait_cycles  = (latency == 3'd0) ? 3'd1 : latency;
    assign sample_valid = !loading && carry == CARRY_NONE && age >= {1'b0, wait_cycles};
    assign decide       = sample_valid && votes == 2'd2;
    assign vote_up      = (ups == 2'd2) || (ups == 2'd1 && early);

    assign code         = {coarse, fine};
    assign coarse_above = (fine == 4'd9) ? coarse + 5'd1 : coarse;
    assign fine_above   = (fine == 4'd9) ? 4'd0 : fine + 4'd1;
    assign code_above   = {coarse_above, fine_above};
    assign code_below   = (fine == 4'd0) ? {coarse - 5'd1, 4'd9} : {coarse, fine - 4'd1};
    assign saturated    = vote_up ? (coarse == LAST_TAP) : (code == 9'd0);

    // In lock the code leaves its pair after eight outward votes in a row.
    // Only unanimous votes count toward the eight, because a code sitting on
    // the threshold splits its samples and would leave once in 256 visits.
    assign outward   = lock && (vote_up ? code == pair_high : code == pair_low);
    assign unanimous = vote_up ? (ups == 2'd2 && early) : (ups == 2'd0 && !early);
    assign leave     = outward && unanimous && outward_count == OUTWARD_LIMIT;
    assign band_hold = decide && outward && !leave;
    assign counted   = decide && !band_hold;
    assign reversal  = counted && last_valid && vote_up != last_up;
    assign move      = counted && !saturated;

    assign load_coarse = (preset_coarse > LAST_TAP) ? LAST_TAP : preset_coarse;
    assign load_fine   = (load_coarse == LAST_TAP) ? 4'd0 :
                         (preset_fine > 4'd9)      ? 4'd9 : preset_fine;

    // -------------------------------------------------------------------------
    // Next code and carry sequence
    // -------------------------------------------------------------------------

    // A carry up clears the idle weight now and moves its select next cycle.
    // A carry down moves the idle select now and the weight next cycle.
    always_comb begin
        coarse_next     = coarse;
        fine_next       = fine;
        point_down_next = point_down;
        carry_next      = CARRY_NONE;
        age_next        = (age == 4'hf) ? age : age + 4'd1;

        if (loading) begin
            coarse_next     = load_coarse;
            fine_next       = load_fine;
            point_down_next = (load_coarse == LAST_TAP);
            age_next        = 4'd1;
        end else if (carry == CARRY_UP) begin
            point_down_next = (coarse == LAST_TAP);
        end else if (carry == CARRY_DOWN) begin
            coarse_next     = coarse - 5'd1;
            fine_next       = 4'd9;
            point_down_next = 1'b0;
            age_next        = 4'd1;
        end else if (move && vote_up) begin
            coarse_next     = coarse_above;
            fine_next       = fine_above;
            point_down_next = (fine == 4'd9);
            age_next        = 4'd1;
            if (fine == 4'd9)
                carry_next = CARRY_UP;
        end else if (move) begin
            if (fine == 4'd0) begin
                point_down_next = 1'b1;
                carry_next      = CARRY_DOWN;
                age_next        = 4'd0;
            end else begin
                fine_next       = fine - 4'd1;
                point_down_next = 1'b0;
                age_next        = 4'd1;
            end
        end
    end

    always_comb begin
        if (!counted)
            run_next = run;
        else if (reversal || !last_valid)
            run_next = 5'd1;
        else
            run_next = (run == LOST_RUN) ? run : run + 5'd1;
    end

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------

    always_ff @(posedge lclk or negedge rst_n) begin
        if (!rst_n) begin
            loading       <= 1'b1;
            coarse        <= 5'd0;
            fine          <= 4'd0;
            point_down    <= 1'b0;
            carry         <= CARRY_NONE;
            age           <= 4'd0;
            votes         <= 2'd0;
            ups           <= 2'd0;
            last_up       <= 1'b0;
            last_valid    <= 1'b0;
            outward_count <= 3'd0;
            run           <= 5'd0;
            lock          <= 1'b0;
            lost          <= 1'b0;
            pair_low      <= 9'd0;
            pair_high     <= 9'd0;
        end else begin
            loading    <= 1'b0;
            coarse     <= coarse_next;
            fine       <= fine_next;
            point_down <= point_down_next;
            carry      <= carry_next;
            age        <= age_next;
            run        <= run_next;

            // votes
            if (decide || !sample_valid) begin
                votes <= 2'd0;
                ups   <= 2'd0;
            end else begin
                votes <= votes + 2'd1;
                ups   <= ups + {1'b0, early};
            end

            // direction history and loss of lock
            if (counted) begin
                last_up    <= vote_up;
                last_valid <= 1'b1;
            end
            if (run_next == LOST_RUN)
                lost <= 1'b1;

            // dead band
            if (decide)
                outward_count <= (band_hold && unanimous) ? outward_count + 3'd1 : 3'd0;

            // lock on a reversal, with its two codes as the band
            if (decide && leave) begin
                lock <= 1'b0;
            end else if (move && reversal && !lock) begin
                lock      <= 1'b1;
                pair_low  <= vote_up ? code       : code_below;
                pair_high <= vote_up ? code_above : code;
            end
        end
    end

`ifndef SYNTHESIS
    always @(posedge lclk) begin
        if (lock)
            assert (code == pair_low || code == pair_high)
            else $error("code %0d.%0d left the locked pair", coarse, fine);
    end
`endif

endmodule

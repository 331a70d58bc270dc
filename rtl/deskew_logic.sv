// =============================================================================
// deskew_logic.sv              calibration and tracking logic of the deskew DLL
// =============================================================================

`timescale 1ns / 1ps

module deskew_logic (
    input  logic        lclk,
    input  logic        rst_n,
    input  logic        early,
    input  logic [2:0]  reg_address,
    input  logic        reg_write,
    input  logic [15:0] reg_write_data,
    output logic [15:0] reg_read_data,
    input  logic        preset_enable,
    input  logic [4:0]  preset_coarse,
    input  logic [3:0]  preset_fine,
    input  logic [2:0]  preset_latency,
    output logic [29:0] en,
    output logic [14:0] sel_even,
    output logic [14:0] sel_odd,
    output logic [9:0]  therm,
    output logic [1:0]  region,
    output logic        lock,
    output logic        lost,
    output logic        cal_fail,
    output logic [4:0]  coarse,
    output logic [3:0]  fine
);

    logic        rst_sync_n;
    logic        early_sync;

    logic [1:0]  vote_length;
    logic [4:0]  force_coarse;
    logic [3:0]  force_fine;
    logic [2:0]  force_latency;
    logic        restart;
    logic        restart_enable;
    logic        restart_force;
    logic        lost_clear;

    logic [4:0]  other;
    logic [4:0]  coarse_next;
    logic [3:0]  fine_next;
    logic [4:0]  other_next;
    logic [4:0]  track_coarse;
    logic [3:0]  track_fine;
    logic [4:0]  track_other;
    logic        track_wrap;
    logic        track_recalibrate;
    logic        unhealthy;
    logic [3:0]  state;
    logic        tracking;
    logic [2:0]  latency;
    logic [1:0]  fail_reason;
    logic        retried;
    logic [3:0]  wrap_count;
    logic        preset_start;
    // the locked pair and the vote strobe are read only by the checks, which
    // synthesis leaves out
    /* verilator lint_off UNUSEDSIGNAL */
    logic [8:0]  pair_low;
    logic [8:0]  pair_high;
    logic        roaming;
    logic        vote_start;
    /* verilator lint_on UNUSEDSIGNAL */

    logic [29:0] en_next;
    logic [14:0] sel_even_next;
    logic [14:0] sel_odd_next;
    logic [9:0]  therm_next;
    logic [1:0]  region_next;

    // -------------------------------------------------------------------------
    // Reset and early synchronisers
    // -------------------------------------------------------------------------

    deskew_sync reset_sync (
        .lclk  (lclk),
        .rst_n (rst_n),
        .d     (1'b1),
        .q     (rst_sync_n)
    );

    deskew_sync early_sync_stage (
        .lclk  (lclk),
        .rst_n (rst_sync_n),
        .d     (early),
        .q     (early_sync)
    );

    // -------------------------------------------------------------------------
    // Registers, sequencer and tracking
    // -------------------------------------------------------------------------

    deskew_registers registers (
        .lclk           (lclk),
        .rst_n          (rst_sync_n),
        .reg_address    (reg_address),
        .reg_write      (reg_write),
        .reg_write_data (reg_write_data),
        .reg_read_data  (reg_read_data),
        .lock           (lock),
        .lost           (lost),
        .unhealthy      (unhealthy),
        .cal_fail       (cal_fail),
        .wrap_count     (wrap_count),
        .state          (state),
        .retried        (retried),
        .fail_reason    (fail_reason),
        .coarse         (coarse),
        .fine           (fine),
        .latency        (latency),
        .preset_start   (preset_start),
        .vote_length    (vote_length),
        .force_coarse   (force_coarse),
        .force_fine     (force_fine),
        .force_latency  (force_latency),
        .restart        (restart),
        .restart_enable (restart_enable),
        .restart_force  (restart_force),
        .lost_clear     (lost_clear)
    );

    deskew_sequencer sequencer (
        .lclk           (lclk),
        .rst_n          (rst_sync_n),
        .early          (early_sync),
        .restart        (restart),
        .restart_enable (restart_enable),
        .restart_force  (restart_force),
        .force_coarse   (force_coarse),
        .force_fine     (force_fine),
        .force_latency  (force_latency),
        .preset_enable  (preset_enable),
        .preset_coarse  (preset_coarse),
        .preset_fine    (preset_fine),
        .preset_latency (preset_latency),
        .track_coarse   (track_coarse),
        .track_fine     (track_fine),
        .track_other    (track_other),
        .track_wrap     (track_wrap),
        .track_recalibrate (track_recalibrate),
        .coarse         (coarse),
        .fine           (fine),
        .other          (other),
        .coarse_next    (coarse_next),
        .fine_next      (fine_next),
        .other_next     (other_next),
        .state          (state),
        .tracking       (tracking),
        .latency        (latency),
        .cal_fail       (cal_fail),
        .fail_reason    (fail_reason),
        .retried        (retried),
        .wrap_count     (wrap_count),
        .preset_start   (preset_start)
    );

    deskew_track tracker (
        .lclk        (lclk),
        .rst_n       (rst_sync_n),
        .active      (tracking && !restart),
        .restart     (restart),
        .lost_clear  (lost_clear),
        .early       (early_sync),
        .latency     (latency),
        .vote_length (vote_length),
        .coarse      (coarse),
        .fine        (fine),
        .other       (other),
        .coarse_next (track_coarse),
        .fine_next   (track_fine),
        .other_next  (track_other),
        .wrap        (track_wrap),
        .recalibrate (track_recalibrate),
        .lock        (lock),
        .lost        (lost),
        .unhealthy   (unhealthy),
        .roaming     (roaming),
        .vote_start  (vote_start),
        .pair_low    (pair_low),
        .pair_high   (pair_high)
    );

    // -------------------------------------------------------------------------
    // Pin register
    // -------------------------------------------------------------------------

    // The pins are decoded from the next code and registered with it, so
    // they change glitch-free on the same edge as the code register.
    deskew_decode decode (
        .coarse   (coarse_next),
        .fine     (fine_next),
        .other    (other_next),
        .en       (en_next),
        .sel_even (sel_even_next),
        .sel_odd  (sel_odd_next),
        .therm    (therm_next),
        .region   (region_next)
    );

    // reset values decode code (2, 0) with the odd mux idle on tap 3
    always_ff @(posedge lclk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            en       <= 30'h0000_003f;
            sel_even <= 15'h0002;
            sel_odd  <= 15'h0002;
            therm    <= 10'h000;
            region   <= 2'b00;
        end else begin
            en       <= en_next;
            sel_even <= sel_even_next;
            sel_odd  <= sel_odd_next;
            therm    <= therm_next;
            region   <= region_next;
        end
    end

`ifndef SYNTHESIS
    deskew_checks checks (
        .lclk       (lclk),
        .rst_n      (rst_sync_n),
        .tracking   (tracking),
        .vote_start (vote_start),
        .lock       (lock),
        .roaming    (roaming),
        .pair_low   (pair_low),
        .pair_high  (pair_high),
        .coarse     (coarse),
        .fine       (fine),
        .other      (other),
        .en         (en),
        .sel_even   (sel_even),
        .sel_odd    (sel_odd),
        .therm      (therm),
        .region     (region)
    );
`endif

endmodule

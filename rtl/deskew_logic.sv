// =============================================================================
// deskew_logic.sv              tracking logic of the deskew DLL
// =============================================================================

`timescale 1ns / 1ps

module deskew_logic (
    input  logic        lclk,
    input  logic        rst_n,
    input  logic        early,
    input  logic [4:0]  preset_coarse,
    input  logic [3:0]  preset_fine,
    input  logic [2:0]  latency,
    output logic [29:0] en,
    output logic [14:0] sel_even,
    output logic [14:0] sel_odd,
    output logic [9:0]  therm,
    output logic [1:0]  region,
    output logic        lock,
    output logic        lost,
    output logic [4:0]  coarse,
    output logic [3:0]  fine
);

    logic        rst_sync_n;
    logic        early_sync;
    // point_down is read only by the checks, which synthesis leaves out
    /* verilator lint_off UNUSEDSIGNAL */
    logic        point_down;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [4:0]  coarse_next;
    logic [3:0]  fine_next;
    logic        point_down_next;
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
    // Controller
    // -------------------------------------------------------------------------

    deskew_track track (
        .lclk            (lclk),
        .rst_n           (rst_sync_n),
        .early           (early_sync),
        .preset_coarse   (preset_coarse),
        .preset_fine     (preset_fine),
        .latency         (latency),
        .coarse          (coarse),
        .fine            (fine),
        .point_down      (point_down),
        .coarse_next     (coarse_next),
        .fine_next       (fine_next),
        .point_down_next (point_down_next),
        .lock            (lock),
        .lost            (lost)
    );

    // -------------------------------------------------------------------------
    // Pin register
    // -------------------------------------------------------------------------

    // The pins are decoded from the next code and registered with it, so
    // they change glitch-free on the same edge as the code register.
    deskew_decode decode (
        .coarse     (coarse_next),
        .fine       (fine_next),
        .point_down (point_down_next),
        .en         (en_next),
        .sel_even   (sel_even_next),
        .sel_odd    (sel_odd_next),
        .therm      (therm_next),
        .region     (region_next)
    );

    // reset values decode code 0
    always_ff @(posedge lclk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            en       <= 30'h0000_000f;
            sel_even <= 15'h0001;
            sel_odd  <= 15'h0001;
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
        .latency    (latency),
        .coarse     (coarse),
        .fine       (fine),
        .point_down (point_down),
        .en         (en),
        .sel_even   (sel_even),
        .sel_odd    (sel_odd),
        .therm      (therm),
        .region     (region)
    );
`endif

endmodule

// =============================================================================
// deskew_cosim.sv              logic and register host for d_cosim in ngspice
// =============================================================================

`timescale 1ns / 1ps

// The Icarus shim of d_cosim passes at most 32 bits a port (a wider port
// hangs the run), so the pins come as one input and three output vectors.
// A deck lists the nets of each vector msb first:
//
//   pins_in     [15] lclk  [14] rst_n  [13] early  [12] force_enable
//               [11:7] force_coarse  [6:3] force_fine  [2:0] force_latency
//   pins_en     [29:0] en
//   pins_sel    [29:15] sel_even  [14:0] sel_odd
//   pins_status [23:14] therm  [13:12] region  [11] lock  [10] lost
//               [9] cal_fail  [8:4] coarse  [3:0] fine
module deskew_cosim (
    input  logic [15:0] pins_in,
    output logic [29:0] pins_en,
    output logic [29:0] pins_sel,
    output logic [23:0] pins_status
);

    logic        lclk;
    logic        rst_n;
    logic        host_rst_n;
    logic [1:0]  host_step;
    logic [2:0]  reg_address;
    logic        reg_write;
    logic [15:0] reg_write_data;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [15:0] reg_read_data;
    /* verilator lint_on UNUSEDSIGNAL */

    assign lclk  = pins_in[15];
    assign rst_n = pins_in[14];

    // -------------------------------------------------------------------------
    // Bench host
    // -------------------------------------------------------------------------

    // With force_enable set, FORCE and then CONTROL (enable | force) are
    // written on the first two edges after the logic leaves reset.
    deskew_sync host_reset (
        .lclk  (lclk),
        .rst_n (rst_n),
        .d     (1'b1),
        .q     (host_rst_n)
    );

    always_ff @(posedge lclk or negedge host_rst_n) begin
        if (!host_rst_n)
            host_step <= 2'd0;
        else if (host_step != 2'd2)
            host_step <= host_step + 2'd1;
    end

    assign reg_write      = pins_in[12] && host_step != 2'd2;
    assign reg_address    = (host_step == 2'd0) ? 3'd1 : 3'd0;
    assign reg_write_data = (host_step == 2'd0) ? {4'd0, pins_in[2:0], pins_in[6:3], pins_in[11:7]}
                                                : 16'h0003;

    // -------------------------------------------------------------------------
    // Logic
    // -------------------------------------------------------------------------

    deskew_logic logic_core (
        .lclk           (lclk),
        .rst_n          (rst_n),
        .early          (pins_in[13]),
        .reg_address    (reg_address),
        .reg_write      (reg_write),
        .reg_write_data (reg_write_data),
        .reg_read_data  (reg_read_data),
        .en             (pins_en),
        .sel_even       (pins_sel[29:15]),
        .sel_odd        (pins_sel[14:0]),
        .therm          (pins_status[23:14]),
        .region         (pins_status[13:12]),
        .lock           (pins_status[11]),
        .lost           (pins_status[10]),
        .cal_fail       (pins_status[9]),
        .coarse         (pins_status[8:4]),
        .fine           (pins_status[3:0])
    );

endmodule

// =============================================================================
// deskew_cosim.sv              logic with its preset pins for d_cosim
// =============================================================================

`timescale 1ns / 1ps

// The Icarus shim of d_cosim passes at most 32 bits a port (a wider port
// hangs the run), so the pins come as one input and three output vectors.
// A deck lists the nets of each vector msb first:
//
//   pins_in     [15] lclk  [14] rst_n  [13] early  [12] preset_enable
//               [11:7] preset_coarse  [6:3] preset_fine  [2:0] preset_latency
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

    /* verilator lint_off UNUSEDSIGNAL */
    logic [15:0] reg_read_data;
    /* verilator lint_on UNUSEDSIGNAL */

    // -------------------------------------------------------------------------
    // Logic
    // -------------------------------------------------------------------------

    deskew_logic logic_core (
        .lclk           (pins_in[15]),
        .rst_n          (pins_in[14]),
        .early          (pins_in[13]),
        .reg_address    (3'd2),
        .reg_write      (1'b0),
        .reg_write_data (16'd0),
        .reg_read_data  (reg_read_data),
        .preset_enable  (pins_in[12]),
        .preset_coarse  (pins_in[11:7]),
        .preset_fine    (pins_in[6:3]),
        .preset_latency (pins_in[2:0]),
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

`ifndef SYNTHESIS
    // the transistor loop is built for L = 3, the latency its spacing check takes
    initial logic_core.checks.loop_latency = 3;
`endif

endmodule

// =============================================================================
// deskew_cosim.sv              tracking logic for d_cosim in ngspice
// =============================================================================

`timescale 1ns / 1ps

// The Icarus shim of d_cosim passes at most 32 bits a port (a wider port
// hangs the run), so the outputs come as three vectors in a fixed order.
// Bits are numbered from each vector's msb, and the deck lists its nets in
// the order of the assignments below.
module deskew_cosim (
    input  logic [14:0] pins_in,
    output logic [29:0] pins_en,
    output logic [29:0] pins_sel,
    output logic [22:0] pins_status
);

    deskew_logic logic_core (
        .lclk          (pins_in[14]),
        .rst_n         (pins_in[13]),
        .early         (pins_in[12]),
        .preset_coarse (pins_in[11:7]),
        .preset_fine   (pins_in[6:3]),
        .latency       (pins_in[2:0]),
        .en            (pins_en),
        .sel_even      (pins_sel[29:15]),
        .sel_odd       (pins_sel[14:0]),
        .therm         (pins_status[22:13]),
        .region        (pins_status[12:11]),
        .lock          (pins_status[10]),
        .lost          (pins_status[9]),
        .coarse        (pins_status[8:4]),
        .fine          (pins_status[3:0])
    );

endmodule

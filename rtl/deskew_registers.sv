// =============================================================================
// deskew_registers.sv          control, force, status and code registers
// =============================================================================

`timescale 1ns / 1ps

module deskew_registers (
    input  logic        lclk,
    input  logic        rst_n,
    input  logic [2:0]  reg_address,
    input  logic        reg_write,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [15:0] reg_write_data,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [15:0] reg_read_data,
    input  logic        lock,
    input  logic        lost,
    input  logic        unhealthy,
    input  logic        cal_fail,
    input  logic [3:0]  wrap_count,
    input  logic [3:0]  state,
    input  logic        retried,
    input  logic [1:0]  fail_reason,
    input  logic [4:0]  coarse,
    input  logic [3:0]  fine,
    input  logic [2:0]  latency,
    input  logic        preset_start,
    output logic [1:0]  vote_length,
    output logic [4:0]  force_coarse,
    output logic [3:0]  force_fine,
    output logic [2:0]  force_latency,
    output logic        restart,
    output logic        restart_enable,
    output logic        restart_force,
    output logic        lost_clear
);

    localparam logic [2:0] CONTROL = 3'd0;
    localparam logic [2:0] FORCE   = 3'd1;
    localparam logic [2:0] STATUS  = 3'd2;
    localparam logic [2:0] CODE    = 3'd3;

    logic enable;
    logic force_code;

    // lost is write-1-to-clear on the write edge itself
    assign lost_clear = reg_write && reg_address == STATUS && reg_write_data[1];

    // The sequencer restarts on the write edge of CONTROL and takes the
    // enable and force bits straight from the write data, to save an edge on
    // every forced load.
    assign restart        = reg_write && reg_address == CONTROL;
    assign restart_enable = reg_write_data[0];
    assign restart_force  = reg_write_data[1];

    always_ff @(posedge lclk or negedge rst_n) begin
        if (!rst_n) begin
            enable        <= 1'b1;
            force_code    <= 1'b0;
            vote_length   <= 2'd0;
            force_coarse  <= 5'd0;
            force_fine    <= 4'd0;
            force_latency <= 3'd0;
        end else begin
            if (restart)
                {vote_length, force_code, enable} <= reg_write_data[3:0];
            if (reg_write && reg_address == FORCE)
                {force_latency, force_fine, force_coarse} <= reg_write_data[11:0];
        end
    end

    always_comb begin
        case (reg_address)
            CONTROL: reg_read_data = {12'd0, vote_length, force_code, enable};
            FORCE:   reg_read_data = {4'd0, force_latency, force_fine, force_coarse};
            STATUS:  reg_read_data = {unhealthy, preset_start, fail_reason, retried, state,
                                      wrap_count, cal_fail, lost, lock};
            CODE:    reg_read_data = {4'd0, latency, fine, coarse};
            default: reg_read_data = 16'd0;
        endcase
    end

endmodule

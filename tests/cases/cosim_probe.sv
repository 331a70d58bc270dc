// =============================================================================
// cosim_probe.sv               check lines from Icarus under d_cosim
// =============================================================================

`timescale 1ns / 1ps

module cosim_probe (
    input  logic clk,
    output logic toggle
);

    int unsigned edges = 0;

    initial toggle = 1'b0;

    always @(posedge clk) begin
        edges++;
        toggle <= ~toggle;
        if (edges == 3 || edges == 5)
            $display("check error: probe edge %0d", edges);
    end

endmodule

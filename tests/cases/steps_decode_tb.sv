// =============================================================================
// steps_decode_tb.sv           pins of every coarse, fine and idle tap
// =============================================================================

`timescale 1ns / 1ps

module steps_decode_tb;

    logic [4:0]  coarse;
    logic [3:0]  fine;
    logic [4:0]  other;
    logic [29:0] en;
    logic [14:0] sel_even;
    logic [14:0] sel_odd;
    logic [9:0]  therm;
    logic [1:0]  region;

    deskew_decode decode (.*);

    initial begin
        for (int k = 0; k < 30; k++)
            for (int f = 0; f < 10; f++)
                for (int step = -1; step <= 1; step += 2) begin
                    if (k + step < 0 || k + step > 29)
                        continue;
                    coarse = 5'(k);
                    fine   = 4'(f);
                    other  = 5'(k + step);
                    #1 $display("%0d %0d %0d %b %b %b %b %b", k, f, k + step,
                                en, sel_even, sel_odd, therm, region);
                end
        $finish;
    end

endmodule

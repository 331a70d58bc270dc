// =============================================================================
// tb_decode.sv                 every code through the pin decoder
// =============================================================================

`timescale 1ns / 1ps

module tb_decode;

    logic [4:0]  coarse;
    logic [3:0]  fine;
    logic        point_down;
    logic [29:0] en;
    logic [14:0] sel_even;
    logic [14:0] sel_odd;
    logic [9:0]  therm;
    logic [1:0]  region;

    int          failures = 0;
    int          codes = 0;

    deskew_decode decode (
        .coarse     (coarse),
        .fine       (fine),
        .point_down (point_down),
        .en         (en),
        .sel_even   (sel_even),
        .sel_odd    (sel_odd),
        .therm      (therm),
        .region     (region)
    );

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("check failed: %s (code %0d.%0d, point_down %0b)", message, coarse, fine, point_down);
        end
    endtask

    // tap on each mux and the weight of the odd one, read back from the pins
    task automatic read_pins(output int even_tap, output int odd_tap, output int odd_weight);
        even_tap = -1;
        odd_tap  = -1;
        for (int j = 0; j < 15; j++) begin
            if (sel_even[j]) even_tap = 2 * j;
            if (sel_odd[j])  odd_tap  = 2 * j + 1;
        end
        odd_weight = $countones(therm);
    endtask

    initial begin
        int even_tap;
        int odd_tap;
        int odd_weight;
        int upper_weight;
        int idle_tap;

        for (int k = 0; k <= 29; k++) begin
            for (int f = 0; f <= ((k == 29) ? 0 : 9); f++) begin
                for (int down = 0; down <= 1; down++) begin
                    coarse     = 5'(k);
                    fine       = 4'(f);
                    point_down = 1'(down);
                    #1;
                    codes++;
                    read_pins(even_tap, odd_tap, odd_weight);

                    check($onehot(sel_even) && $onehot(sel_odd), "select not one-hot");
                    check((therm & (therm + 10'd1)) == 10'd0, "therm not a thermometer");

                    // weight f / 10 on tap k + 1, the rest on tap k
                    check((k % 2 == 0 ? even_tap : odd_tap) == k, "tap k not on its mux");
                    upper_weight = (k % 2 == 0) ? odd_weight : 10 - odd_weight;
                    check(upper_weight == f, "weight of tap k + 1 differs from f");

                    // the idle mux points up, or down at f = 0 ahead of a carry down
                    idle_tap = (k % 2 == 0) ? odd_tap : even_tap;
                    if (k == 29 || (f == 0 && down == 1 && k > 0))
                        check(idle_tap == k - 1, "idle mux not on tap k - 1");
                    else
                        check(idle_tap == k + 1, "idle mux not on tap k + 1");

                    for (int j = 0; j < 30; j++)
                        check(en[j] == (j <= k + 3), $sformatf("en%0d wrong", j));
                    check(region == {k >= 22, k >= 20}, "region wrong");
                end
            end
        end

        $display("codes = %0d", codes);
        $display("failures = %0d", failures);
        if (failures == 0) $display("PASS decode_all");
        else               $display("FAIL decode_all");
        $finish;
    end

endmodule

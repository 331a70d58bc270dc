// =============================================================================
// tb_decode.sv                 every code and idle tap through the pin decoder
// =============================================================================

`timescale 1ns / 1ps

module tb_decode;

    logic [4:0]  coarse;
    logic [3:0]  fine;
    logic [4:0]  other;
    logic [29:0] en;
    logic [14:0] sel_even;
    logic [14:0] sel_odd;
    logic [9:0]  therm;
    logic [1:0]  region;

    int          failures = 0;
    int          codes = 0;

    deskew_decode decode (
        .coarse   (coarse),
        .fine     (fine),
        .other    (other),
        .en       (en),
        .sel_even (sel_even),
        .sel_odd  (sel_odd),
        .therm    (therm),
        .region   (region)
    );

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("check failed: %s (code %0d.%0d, other %0d)", message, coarse, fine, other);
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

    task automatic check_code(input int k, input int f, input int idle);
        int even_tap;
        int odd_tap;
        int odd_weight;
        int upper_weight;
        int highest;
        coarse = 5'(k);
        fine   = 4'(f);
        other  = 5'(idle);
        #1;
        codes++;
        read_pins(even_tap, odd_tap, odd_weight);

        check($onehot(sel_even) && $onehot(sel_odd), "select not one-hot");
        check((therm & (therm + 10'd1)) == 10'd0, "therm not a thermometer");

        // weight f / 10 on the other tap, the rest on tap k
        check((k % 2 == 0 ? even_tap : odd_tap) == k, "tap k not on its mux");
        check((k % 2 == 0 ? odd_tap : even_tap) == idle, "other mux not on the other tap");
        upper_weight = (k % 2 == 0) ? odd_weight : 10 - odd_weight;
        check(upper_weight == f, "weight of the other tap differs from f");

        // tails to two taps beyond the highest selected tap
        highest = (idle > k) ? idle : k;
        for (int j = 0; j < 30; j++)
            check(en[j] == (j <= highest + 2), $sformatf("en%0d wrong", j));
        check(region == {k >= 22, k >= 20}, "region wrong");
    endtask

    initial begin
        // whole weight on tap k, idle mux on any tap of the other parity
        for (int k = 0; k <= 29; k++)
            for (int idle = 1 - k % 2; idle <= 29; idle += 2)
                check_code(k, 0, idle);

        // weight split between taps k and k + 1
        for (int k = 0; k <= 28; k++)
            for (int f = 1; f <= 9; f++)
                check_code(k, f, k + 1);

        $display("codes = %0d", codes);
        $display("failures = %0d", failures);
        if (failures == 0) $display("PASS decode_all");
        else               $display("FAIL decode_all");
        $finish;
    end

endmodule

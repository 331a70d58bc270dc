// =============================================================================
// model_probe.sv               fixed code through the loop model
// =============================================================================

`timescale 1ns / 1fs

module model_probe;

    logic [29:0] en       = '1;
    logic [14:0] sel_even = '0;
    logic [14:0] sel_odd  = '0;
    logic [9:0]  therm    = '0;
    logic [1:0]  region   = 2'b00;
    wire         lclk;
    wire         early;

    deskew_model model (
        .en       (en),
        .sel_even (sel_even),
        .sel_odd  (sel_odd),
        .therm    (therm),
        .region   (region),
        .lclk     (lclk),
        .early    (early)
    );

    int    coarse   = 13;
    int    fine     = 0;
    int    pins     = 0;
    int    cycles   = 8;
    int    tail_off = -1;
    string path;
    real   rise [0:1];

    initial begin
        void'($value$plusargs("probe_coarse=%d", coarse));
        void'($value$plusargs("probe_fine=%d", fine));
        void'($value$plusargs("probe_region=%d", pins));
        void'($value$plusargs("probe_cycles=%d", cycles));
        void'($value$plusargs("probe_tail_off=%d", tail_off));
        if (!$value$plusargs("probe_params=%s", path)) $fatal(1, "model_probe: no +probe_params=PATH");
        model.load_params(path);

        // weight fine / 10 on tap coarse + 1
        if (coarse % 2 == 0) begin
            sel_even = 15'd1 << (coarse / 2);
            sel_odd  = 15'd1 << (coarse / 2);
            therm    = 10'((1 << fine) - 1);
        end else begin
            sel_odd  = 15'd1 << (coarse / 2);
            sel_even = 15'd1 << (coarse / 2 + 1);
            therm    = 10'((1 << (10 - fine)) - 1);
        end
        region = 2'(pins);
        if (tail_off >= 0) en[tail_off] = 1'b0;

        repeat (cycles) @(posedge lclk);
        rise[0] = $realtime;
        @(posedge lclk);
        rise[1] = $realtime;

        $display("delay_ps = %.6f", model.delay_ps);
        $display("phase_error_ps = %.6f", model.phase_error_ps);
        $display("lclk_period_ps = %.3f", 1000.0 * (rise[1] - rise[0]));
        $display("input_cycles = %0d", model.input_cycles);
        $display("model_errors = %0d", model.errors);
        $finish(0);
    end

endmodule

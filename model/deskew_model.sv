// =============================================================================
// deskew_model.sv              real-number model of the deskew loop
// =============================================================================

// Edge times are reals in ps and land on a 1 fs grid, so detector offsets and
// dither steps well under 1 ps are not rounded away.
`timescale 1ns / 1fs

module deskew_model (
    input  logic [29:0] en,
    input  logic [14:0] sel_even,
    input  logic [14:0] sel_odd,
    input  logic [9:0]  therm,
    input  logic [1:0]  region,
    output logic        lclk,
    output logic        early
);

    localparam int TAPS     = 30;
    localparam int SEGMENTS = 10;
    localparam int REGIONS  = 4;
    localparam int HISTORY  = 64;
    localparam int REPORTS  = 20;

    localparam int DETECT_NORMAL     = 0;
    localparam int DETECT_STUCK_LOW  = 1;
    localparam int DETECT_STUCK_HIGH = 2;
    localparam int DETECT_COIN       = 3;
    localparam int DETECT_NOISE      = 4;

    typedef struct packed {
        logic [29:0] en;
        logic [14:0] sel_even;
        logic [14:0] sel_odd;
        logic [9:0]  therm;
        logic [1:0]  region;
    } pins_t;

    // -------------------------------------------------------------------------
    // Parameters from the block benches
    // -------------------------------------------------------------------------

    real   fin_hz;
    real   tap_ps           [0:TAPS - 1];
    real   weight           [0:REGIONS - 1][0:SEGMENTS];
    real   region_offset_ps [0:REGIONS - 1];
    bit    region_known     [0:REGIONS - 1];
    real   f_ps;
    real   pd_offset_ps;
    real   pd_polarity;
    real   divider_latency_ps;
    real   pin_delay_ps;
    bit    loaded = 1'b0;
    string params_path = "";

    // -------------------------------------------------------------------------
    // Settings
    // -------------------------------------------------------------------------

    real         period_ps      = 0.0;     // 0 takes the period from fin_hz
    real         added_delay_ps = 0.0;
    int          detector_mode  = DETECT_NORMAL;
    real         noise_rms_ps   = 0.0;
    int          extra_latency  = 0;
    int unsigned seed           = 32'h2545_f491;
    bit          report_errors  = 1'b1;
    longint      lclk_limit     = 0;       // 0 runs without a limit

    // -------------------------------------------------------------------------
    // Observables
    // -------------------------------------------------------------------------

    real    phase_error_ps = 0.0;          // last fb edge less its nearest ck_pd edge
    real    fb_time_ps     = 0.0;
    real    fb_source_ps   = 0.0;          // input edge that made the last fb edge
    real    delay_ps       = 0.0;          // d(pins) in effect, region offset included
    bit     fb_live        = 1'b0;
    real    step_edge_ps   = -1.0;         // first input edge of a stepped period
    longint input_cycles   = 0;
    longint lclk_cycles    = 0;
    longint fb_edges       = 0;
    int     tail_errors    = 0;
    int     glitch_errors  = 0;
    int     pin_errors     = 0;
    int     errors         = 0;

    // -------------------------------------------------------------------------
    // Loading the parameter file
    // -------------------------------------------------------------------------

    localparam int FIELDS = 8;

    string tokens [0:FIELDS - 1];
    int    token_count;

    // tab, line feed, carriage return and space by code, because Icarus reads
    // the literal "\r" as r
    function automatic bit is_space(input byte character);
        return character == 8'd9 || character == 8'd10 || character == 8'd13 || character == 8'd32;
    endfunction

    function automatic bit is_digit(input byte character);
        return character >= "0" && character <= "9";
    endfunction

    // fields past the last slot are only counted, which is enough to refuse
    // the line
    task automatic add_token(input string word);
        if (token_count < FIELDS) tokens[token_count] = word;
        token_count++;
    endtask

    task automatic split(input string line);
        string word;
        byte   character;
        token_count = 0;
        word = "";
        for (int i = 0; i < line.len(); i++) begin
            character = line[i];
            if (character == "#") break;
            if (is_space(character)) begin
                if (word.len() > 0) add_token(word);
                word = "";
            end else begin
                word = {word, string'(character)};
            end
        end
        if (word.len() > 0) add_token(word);
    endtask

    function automatic bit is_integer(input string text);
        if (text.len() == 0) return 1'b0;
        for (int i = 0; i < text.len(); i++)
            if (!is_digit(text[i])) return 1'b0;
        return 1'b1;
    endfunction

    // sign, mantissa with at least one digit, optional exponent
    function automatic bit is_number(input string text);
        int  i;
        int  digits;
        i = 0;
        digits = 0;
        if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
        while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
        end
        if (digits == 0) return 1'b0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
            digits = 0;
            while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
            if (digits == 0) return 1'b0;
        end
        return i == text.len();
    endfunction

    function automatic real field_value(input int position);
        string text;
        text = tokens[position];
        return text.atoreal();
    endfunction

    function automatic int field_index(input int position);
        string text;
        text = tokens[position];
        return is_integer(text) ? text.atoi() : -1;
    endfunction

    task automatic params_fail(input int line_number, input string message);
        if (line_number > 0)
            $fatal(1, "model: %s line %0d: %s", params_path, line_number, message);
        else
            $fatal(1, "model: %s: %s", params_path, message);
    endtask

    task automatic expect_tokens(input int line_number, input int count);
        if (token_count != count)
            params_fail(line_number, $sformatf("%s takes %0d fields, not %0d",
                                               tokens[0], count - 1, token_count - 1));
        for (int i = 1; i < count; i++)
            if (!is_number(tokens[i]))
                params_fail(line_number, $sformatf("'%s' is not a number", tokens[i]));
    endtask

    task automatic read_index(input int line_number, input int position, input int limit,
                              output int index);
        index = field_index(position);
        if (index < 0 || index >= limit)
            params_fail(line_number, $sformatf("%s index '%s' is not 0 to %0d",
                                               tokens[0], tokens[position], limit - 1));
    endtask

    task automatic read_scalar(input int line_number, inout bit given, output real value);
        expect_tokens(line_number, 2);
        if (given) params_fail(line_number, $sformatf("%s given twice", tokens[0]));
        given = 1'b1;
        value = field_value(1);
    endtask

    task automatic load_params(input string path);
        int  file;
        int  line_number;
        int  tap;
        int  r;
        int  m;
        int  weights_given;
        string line;
        string name;
        bit  tap_given    [0:TAPS - 1];
        bit  weight_given [0:REGIONS - 1][0:SEGMENTS];
        bit  offset_given [0:REGIONS - 1];
        bit  fin_given;
        bit  f_given;
        bit  pd_given;
        bit  polarity_given;
        bit  divider_given;
        bit  pin_given;

        params_path = path;
        fin_given = 1'b0;
        f_given = 1'b0;
        pd_given = 1'b0;
        polarity_given = 1'b0;
        divider_given = 1'b0;
        pin_given = 1'b0;
        for (int k = 0; k < TAPS; k++) tap_given[k] = 1'b0;
        for (int i = 0; i < REGIONS; i++) begin
            offset_given[i] = 1'b0;
            region_offset_ps[i] = 0.0;
            for (int j = 0; j <= SEGMENTS; j++) weight_given[i][j] = 1'b0;
        end

        file = $fopen(path, "r");
        if (file == 0) params_fail(0, "cannot open the parameter file");
        line_number = 0;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0) break;
            line_number++;
            split(line);
            if (token_count == 0) continue;

            name = tokens[0];
            // Icarus compares strings in a case statement as vectors, so
            // the names are tested one by one
            if (name == "fin_hz")
                read_scalar(line_number, fin_given, fin_hz);
            else if (name == "f_ps")
                read_scalar(line_number, f_given, f_ps);
            else if (name == "pd_offset_ps")
                read_scalar(line_number, pd_given, pd_offset_ps);
            else if (name == "pd_polarity")
                read_scalar(line_number, polarity_given, pd_polarity);
            else if (name == "divider_latency_ps")
                read_scalar(line_number, divider_given, divider_latency_ps);
            else if (name == "pin_delay_ps")
                read_scalar(line_number, pin_given, pin_delay_ps);
            else if (name == "tap_ps") begin
                expect_tokens(line_number, 3);
                read_index(line_number, 1, TAPS, tap);
                if (tap_given[tap]) params_fail(line_number, $sformatf("tap %0d given twice", tap));
                tap_given[tap] = 1'b1;
                tap_ps[tap] = field_value(2);
            end else if (name == "weight") begin
                expect_tokens(line_number, 4);
                read_index(line_number, 1, REGIONS, r);
                read_index(line_number, 2, SEGMENTS + 1, m);
                if (weight_given[r][m])
                    params_fail(line_number, $sformatf("weight %0d %0d given twice", r, m));
                weight_given[r][m] = 1'b1;
                weight[r][m] = field_value(3);
            end else if (name == "region_offset_ps") begin
                expect_tokens(line_number, 3);
                read_index(line_number, 1, REGIONS, r);
                if (offset_given[r])
                    params_fail(line_number, $sformatf("region %0d offset given twice", r));
                offset_given[r] = 1'b1;
                region_offset_ps[r] = field_value(2);
            end
            // other names (bias voltages, the benches' own figures) are not the model's
        end
        $fclose(file);

        // completeness and physical range
        if (!fin_given)     params_fail(0, "fin_hz missing");
        if (!f_given)       params_fail(0, "f_ps missing");
        if (!pd_given)      params_fail(0, "pd_offset_ps missing");
        if (!polarity_given) params_fail(0, "pd_polarity missing");
        if (pd_polarity != 1.0 && pd_polarity != -1.0) params_fail(0, "pd_polarity is not 1 or -1");
        if (!divider_given) params_fail(0, "divider_latency_ps missing");
        if (!pin_given)     params_fail(0, "pin_delay_ps missing");
        if (fin_hz < 1.0e8 || fin_hz > 1.0e10) params_fail(0, "fin_hz outside 0.1 to 10 GHz");
        if (f_ps <= 0.0)    params_fail(0, "f_ps must be positive");
        if (divider_latency_ps < 0.0) params_fail(0, "divider_latency_ps is negative");
        if (pin_delay_ps < 0.0)       params_fail(0, "pin_delay_ps is negative");

        for (int k = 0; k < TAPS; k++) begin
            if (!tap_given[k]) params_fail(0, $sformatf("tap_ps %0d missing", k));
            if (tap_ps[k] <= ((k == 0) ? 0.0 : tap_ps[k - 1]))
                params_fail(0, $sformatf("tap_ps %0d does not increase", k));
        end

        for (int i = 0; i < REGIONS; i++) begin
            weights_given = 0;
            for (int j = 0; j <= SEGMENTS; j++) weights_given += weight_given[i][j];
            region_known[i] = weights_given > 0;
            if (!region_known[i]) begin
                if (i == 0) params_fail(0, "region 0 has no weights");
                if (offset_given[i]) params_fail(0, $sformatf("region %0d has an offset but no weights", i));
                continue;
            end
            if (weights_given != SEGMENTS + 1)
                params_fail(0, $sformatf("region %0d has %0d of its 11 weights", i, weights_given));
            if (i != 0 && !offset_given[i])
                params_fail(0, $sformatf("region_offset_ps %0d missing", i));
            if (weight[i][0] != 0.0 || weight[i][SEGMENTS] != 1.0)
                params_fail(0, $sformatf("region %0d weights must run from 0 to 1", i));
            // mismatch can carry a weight a little past either end
            for (int j = 0; j <= SEGMENTS; j++)
                if (weight[i][j] < -0.5 || weight[i][j] > 1.5)
                    params_fail(0, $sformatf("weight %0d %0d outside -0.5 to 1.5", i, j));
        end

        if (period_ps == 0.0) period_ps = 1.0e12 / fin_hz;
        loaded = 1'b1;
    endtask

    // -------------------------------------------------------------------------
    // Tasks for benches
    // -------------------------------------------------------------------------

    // Before the parameter file is loaded this sets the first period. Later
    // the interval that starts at the next input edge takes it.
    task automatic set_period(input real period);
        if (period <= 0.0) $fatal(1, "model: period of %f ps", period);
        if (!loaded) period_ps = period;
        else step_period(period, 0.0);
    endtask

    // The interval that starts at the first input edge at or after at_ps
    // takes the new period.
    real step_to_ps      = 0.0;
    real step_at_ps      = 0.0;
    bit  step_pending    = 1'b0;

    task automatic step_period(input real period, input real at_ps);
        if (period <= 0.0) $fatal(1, "model: period of %f ps", period);
        step_to_ps   = period;
        step_at_ps   = at_ps;
        step_pending = 1'b1;
    endtask

    task automatic set_detector(input string mode, input real noise_ps = 0.0);
        if (mode == "normal")          detector_mode = DETECT_NORMAL;
        else if (mode == "stuck_low")  detector_mode = DETECT_STUCK_LOW;
        else if (mode == "stuck_high") detector_mode = DETECT_STUCK_HIGH;
        else if (mode == "coin")       detector_mode = DETECT_COIN;
        else if (mode == "noise")      detector_mode = DETECT_NOISE;
        else $fatal(1, "model: unknown detector mode '%s'", mode);
        if (noise_ps < 0.0) $fatal(1, "model: noise of %f ps", noise_ps);
        noise_rms_ps = noise_ps;
    endtask

    task automatic set_extra_latency(input int cycles);
        if (cycles < 0 || cycles > 3) $fatal(1, "model: extra latency of %0d lclk cycles", cycles);
        extra_latency = cycles;
    endtask

    // xorshift32 stalls at zero
    task automatic set_seed(input int unsigned value);
        seed = (value == 0) ? 32'h2545_f491 : value;
    endtask

    // -------------------------------------------------------------------------
    // Input clock schedule
    // -------------------------------------------------------------------------

    // Each segment holds one period from its first edge on, and edges are
    // computed from the segment start so long runs do not accumulate
    // rounding.
    longint segment_index  [$];
    real    segment_start  [$];
    real    segment_period [$];
    real    edge_ring      [0:HISTORY - 1];   // indexed by the edge count's low bits
    real    next_input_ps;

    function automatic real edge_time(input longint n);
        int s;
        s = segment_index.size() - 1;
        while (s > 0 && segment_index[s] > n) s--;
        return segment_start[s] + real'(n - segment_index[s]) * segment_period[s];
    endfunction

    function automatic longint cycles_since(input real time_ps);
        int     s;
        longint first;
        if (segment_index.size() == 0) return 0;
        s = segment_index.size() - 1;
        while (s > 0 && segment_start[s] > time_ps) s--;
        if (time_ps < segment_start[s])
            first = segment_index[s];
        else
            first = segment_index[s] + longint'($floor((time_ps - segment_start[s]) / segment_period[s])) + 1;
        if (s + 1 < segment_index.size() && first > segment_index[s + 1])
            first = segment_index[s + 1];
        return (first >= input_cycles) ? 0 : input_cycles - first;
    endfunction

    // -------------------------------------------------------------------------
    // Line, tap mux and interpolator
    // -------------------------------------------------------------------------

    function automatic int selected_tap(input logic [14:0] select, input int parity);
        if ($countones(select) != 1) return -1;
        for (int j = 0; j < 15; j++)
            if (select[j]) return 2 * j + parity;
        return -1;
    endfunction

    function automatic bit tap_reached(input logic [29:0] enable, input int tap);
        for (int k = 0; k <= tap; k++)
            if (!enable[k]) return 1'b0;
        return 1'b1;
    endfunction

    // therm[i] = 1 steers segment i to the odd mux
    task automatic evaluate(input pins_t pins, output real delay, output bit live,
                            output bit tail_fault, output bit pin_fault);
        int even_tap;
        int odd_tap;
        int odd_segments;
        int lower;
        int upper;
        int m;
        int r;

        delay      = 0.0;
        live       = 1'b0;
        tail_fault = 1'b0;
        pin_fault  = 1'b0;
        if ($isunknown(pins)) return;

        even_tap     = selected_tap(pins.sel_even, 0);
        odd_tap      = selected_tap(pins.sel_odd, 1);
        odd_segments = $countones(pins.therm);
        r            = int'(pins.region);

        if ((odd_segments < SEGMENTS && even_tap < 0) || (odd_segments > 0 && odd_tap < 0) ||
            !region_known[r]) begin
            pin_fault = 1'b1;
            return;
        end
        if ((odd_segments < SEGMENTS && !tap_reached(pins.en, even_tap)) ||
            (odd_segments > 0 && !tap_reached(pins.en, odd_tap))) begin
            tail_fault = 1'b1;
            return;
        end

        // m segments on the later tap
        if (odd_segments == 0) begin
            lower = even_tap;
            upper = even_tap;
            m     = 0;
        end else if (odd_segments == SEGMENTS) begin
            lower = odd_tap;
            upper = odd_tap;
            m     = 0;
        end else begin
            lower = (even_tap < odd_tap) ? even_tap : odd_tap;
            upper = (even_tap < odd_tap) ? odd_tap : even_tap;
            m     = (odd_tap > even_tap) ? odd_segments : SEGMENTS - odd_segments;
        end

        delay = tap_ps[lower] + weight[r][m] * (tap_ps[upper] - tap_ps[lower]) + region_offset_ps[r];
        live  = 1'b1;
    endtask

    function automatic pins_t pins_now();
        pins_t pins;
        pins.en       = en;
        pins.sel_even = sel_even;
        pins.sel_odd  = sel_odd;
        pins.therm    = therm;
        pins.region   = region;
        return pins;
    endfunction

    function automatic string describe(input pins_t pins);
        return $sformatf("en %h sel_even %h sel_odd %h therm %b region %b",
                         pins.en, pins.sel_even, pins.sel_odd, pins.therm, pins.region);
    endfunction

    // called after its counter has moved
    task automatic model_error(input int count, input string message);
        errors = tail_errors + glitch_errors + pin_errors;
        if (report_errors && count <= REPORTS)
            $display("model error: %.3f ns: %s", $realtime, message);
    endtask

    // The pins sampled at an lclk edge are those the logic drove before it,
    // so a select and a weight that differ from them changed on that edge.
    task automatic apply_pins(input pins_t previous);
        pins_t present;
        bit    tail_fault;
        bit    pin_fault;
        bit    live;
        real   delay;

        // therm moves segments between the muxes, so any change of it moves
        // the weight of both
        present = pins_now();
        if (!$isunknown(previous) && !$isunknown(present) && present.therm != previous.therm) begin
            if (present.sel_even != previous.sel_even) begin
                glitch_errors++;
                model_error(glitch_errors, $sformatf("even select and weight change on one lclk edge (%s)",
                                                     describe(present)));
            end
            if (present.sel_odd != previous.sel_odd) begin
                glitch_errors++;
                model_error(glitch_errors, $sformatf("odd select and weight change on one lclk edge (%s)",
                                                     describe(present)));
            end
        end

        evaluate(present, delay, live, tail_fault, pin_fault);
        if (tail_fault) begin
            tail_errors++;
            model_error(tail_errors, $sformatf("weighted tap with a tail off (%s)", describe(present)));
        end
        if (pin_fault) begin
            pin_errors++;
            model_error(pin_errors, $sformatf("weighted mux without one select, or region without weights (%s)",
                                              describe(present)));
        end

        delay_ps = delay;
        fb_live  = live;
    endtask

    // -------------------------------------------------------------------------
    // Detector
    // -------------------------------------------------------------------------

    function automatic real uniform();
        seed ^= seed << 13;
        seed ^= seed >> 17;
        seed ^= seed << 5;
        return (real'(seed) + 1.0) / 4294967297.0;
    endfunction

    function automatic real gaussian();
        real u1;
        real u2;
        u1 = uniform();
        u2 = uniform();
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // t_ref is the nearest ck_pd edge, which folds the error into +-T/2
    function automatic real nearest_reference(input real t_fb);
        real best;
        real candidate;
        best = next_input_ps;
        for (longint n = input_cycles - 1; n >= 0 && n >= input_cycles - longint'(HISTORY); n--) begin
            candidate = edge_ring[n[5:0]];
            if ((t_fb - candidate) < ((best > t_fb) ? (best - t_fb) : (t_fb - best))) best = candidate;
            if (t_fb - candidate > 2.0 * period_ps) break;
        end
        return best;
    endfunction

    function automatic bit detect(input real t_fb, input real t_ref);
        case (detector_mode)
            DETECT_STUCK_LOW:  return 1'b0;
            DETECT_STUCK_HIGH: return 1'b1;
            DETECT_COIN:       return uniform() < 0.5;
            DETECT_NOISE:      return ((t_fb - t_ref + pd_offset_ps + noise_rms_ps * gaussian()) < 0.0) ^ (pd_polarity < 0.0);
            default:           return ((t_fb - t_ref + pd_offset_ps) < 0.0) ^ (pd_polarity < 0.0);
        endcase
    endfunction

    // -------------------------------------------------------------------------
    // Event queues
    // -------------------------------------------------------------------------

    // A delay line under Verilator needs one delayed assignment for every
    // edge in flight, so edges are kept as times and one process waits for
    // the earliest.
    real   fb_queue      [$];
    real   source_queue  [$];
    real   lclk_queue    [$];
    bit    level_queue   [$];
    real   sample_queue  [$];
    // Icarus keeps no queue of structs
    logic [$bits(pins_t) - 1:0] edge_pins_queue [$];

    bit       pd_q          = 1'b0;
    bit [2:0] early_history = 3'b000;

    task automatic push_fb(input real t_fb, input real t_source);
        int i;
        fb_queue.push_back(t_fb);
        source_queue.push_back(t_source);
        for (i = fb_queue.size() - 1; i > 0 && fb_queue[i - 1] > fb_queue[i]; i--) begin
            fb_queue[i]         = fb_queue[i - 1];
            source_queue[i]     = source_queue[i - 1];
            fb_queue[i - 1]     = t_fb;
            source_queue[i - 1] = t_source;
        end
    endtask

    function automatic real earliest(input real a, input real b);
        return (b < a) ? b : a;
    endfunction

    // Under Verilator, $realtime * 1000.0 comes out in whole time units, so
    // the time is copied to a real first
    function automatic real now_ps();
        real now_ns;
        now_ns = $realtime;
        return now_ns * 1000.0;
    endfunction

    // -------------------------------------------------------------------------
    // Scheduler
    // -------------------------------------------------------------------------

    initial begin : scheduler
        string  text;
        real    t;
        real    t_n;
        real    t_ref;
        real    infinity;
        longint n;

        lclk     = 1'b0;
        infinity = 1.0e30;

        if ($value$plusargs("lclk_limit=%s", text)) begin
            if (!is_integer(text)) $fatal(1, "model: +lclk_limit=%s is not a count", text);
            lclk_limit = longint'(text.atoi());
        end
        if ($value$plusargs("params=%s", text)) load_params(text);
        wait (loaded);

        segment_index.push_back(0);
        segment_start.push_back(now_ps());
        segment_period.push_back(period_ps);
        next_input_ps = now_ps();

        forever begin
            t = earliest(earliest(next_input_ps, (fb_queue.size() > 0) ? fb_queue[0] : infinity),
                         earliest((lclk_queue.size() > 0) ? lclk_queue[0] : infinity,
                                  (sample_queue.size() > 0) ? sample_queue[0] : infinity));
            // verilator lint_off ZERODLY
            if (t > now_ps()) #((t - now_ps()) / 1000.0);
            // verilator lint_on ZERODLY

            // pins take effect a pin delay after the lclk edge
            if (sample_queue.size() > 0 && sample_queue[0] <= t) begin
                void'(sample_queue.pop_front());
                apply_pins(pins_t'(edge_pins_queue.pop_front()));

            // fb edge at the detector
            end else if (fb_queue.size() > 0 && fb_queue[0] <= t) begin
                fb_time_ps     = fb_queue.pop_front();
                fb_source_ps   = source_queue.pop_front();
                t_ref          = nearest_reference(fb_time_ps);
                phase_error_ps = fb_time_ps - t_ref;
                pd_q           = detect(fb_time_ps, t_ref);
                fb_edges++;

            // input edge n enters the line, and every sixteenth makes lclk
            end else if (next_input_ps <= t) begin
                n   = input_cycles;
                t_n = next_input_ps;
                edge_ring[n[5:0]] = t_n;
                input_cycles++;

                if (n[3:0] == 4'd0) begin
                    lclk_queue.push_back(t_n + divider_latency_ps);
                    level_queue.push_back(1'b1);
                end else if (n[3:0] == 4'd8) begin
                    lclk_queue.push_back(t_n + divider_latency_ps);
                    level_queue.push_back(1'b0);
                end

                // fb edge = input edge + d(pins) + F
                if (fb_live) push_fb(t_n + delay_ps + f_ps + added_delay_ps, t_n);

                if (step_pending && t_n >= step_at_ps) begin
                    step_pending = 1'b0;
                    step_edge_ps = t_n;
                    period_ps    = step_to_ps;
                    segment_index.push_back(n);
                    segment_start.push_back(t_n);
                    segment_period.push_back(period_ps);
                end
                next_input_ps = edge_time(n + 1);

            // lclk, with the pins read before its edge
            end else begin
                void'(lclk_queue.pop_front());
                if (level_queue.pop_front()) begin
                    sample_queue.push_back(t + pin_delay_ps);
                    edge_pins_queue.push_back(pins_now());
                    lclk = 1'b1;
                    lclk_cycles++;

                    if (lclk_limit > 0 && lclk_cycles > lclk_limit)
                        $fatal(1, "model: no finish within %0d lclk cycles", lclk_limit);
                end else begin
                    lclk = 1'b0;
                end
            end
        end
    end

    // -------------------------------------------------------------------------
    // Extra detector latency in lclk cycles
    // -------------------------------------------------------------------------

    always @(posedge lclk) early_history <= {early_history[1:0], pd_q};

    assign early = (extra_latency == 0) ? pd_q : early_history[extra_latency - 1];

endmodule

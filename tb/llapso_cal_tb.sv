// ----------------------------------------------------------------------------
// llapso_cal_tb.sv: self-checking testbench of the calibration search
// ----------------------------------------------------------------------------

`timescale 1ns / 1fs

module llapso_cal_tb;

    localparam real   REF_PERIOD_NS = 1.0e9 / 32768.0;
    localparam real   BAND_LOW_MHZ  = 860.0;
    localparam real   BAND_HIGH_MHZ = 880.0;
    localparam real   CLOCK_LIMIT   = 1250.0;   // CAL_CLK constraint of the flow, 0.8 ns
    localparam real   SETTLE_TAU_NS = 2000.0;   // VCO and DAC after a code change
    localparam real   CENTRE_MHZ    = 870.0;
    localparam int    TARGET        = 1659;
    localparam int    COUNT_LOW     = 1642;
    localparam int    COUNT_HIGH    = 1677;
    localparam int    COUNT_FULL    = 4095;
    localparam int    COUNT_SLACK   = 2;
    localparam int    DONE_LIMIT    = 64;       // reference periods from START

    // ========================================================================
    // Oscillator table
    // ========================================================================

    logic [8*16-1:0] corner_name [0:7];
    real   table_mhz   [0:7][0:7][0:63];
    int    corners;

    task automatic read_table(input string path);
        int    file, index, code, vcnt, got;
        real   value;
        string line;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open oscillator table %s", path);
        got = $fgets(line, file);
        got = $fgets(line, file);
        if ($fscanf(file, "%d\n", corners) != 1 || corners < 1 || corners > 8)
            $fatal(1, "%s: bad corner count", path);
        for (int i = 0; i < corners; i++)
            if ($fscanf(file, "%s\n", corner_name[i]) != 1) $fatal(1, "%s: bad corner name", path);
        for (int i = 0; i < corners * 8 * 64; i++) begin
            got = $fscanf(file, "%d %d %d %f\n", index, code, vcnt, value);
            if (got != 4 || index != i / 512 || code != (i / 64) % 8 || vcnt != i % 64 || value <= 0.0)
                $fatal(1, "%s: bad or missing line %0d of the table", path, i);
            table_mhz[index][code][vcnt] = value;
        end
        $fclose(file);
    endtask

    // ========================================================================
    // Device under test
    // ========================================================================

    logic        ref_clk = 1'b0;
    logic        rst_n   = 1'b0;
    logic        start   = 1'b0;
    logic        cal_clk = 1'b0;
    logic        cal_en;
    logic [2:0]  trim;
    logic [5:0]  vcnt_code;
    logic [11:0] count;
    logic        done;
    logic        error;

    llapso_cal dut (
        .REF_CLK   (ref_clk),
        .RST_N     (rst_n),
        .START     (start),
        .CAL_CLK   (cal_clk),
        .CAL_EN    (cal_en),
        .TRIM      (trim),
        .VCNT_CODE (vcnt_code),
        .COUNT     (count),
        .DONE      (done),
        .ERROR     (error)
    );

    always #(REF_PERIOD_NS / 2.0) ref_clk = ~ref_clk;

    // ========================================================================
    // Oscillator model
    // ========================================================================

    // Case under test: a corner's table times a scale, with a step of
    // frequency at one setting, one frequency at every setting, or no clock
    // at all
    int  case_corner;
    real case_scale;
    real case_flat_mhz;
    bit  case_dead;
    int  case_spot_code;
    int  case_spot_vcnt;
    real case_spot_mhz;

    function automatic real model_mhz(input logic [2:0] code, input logic [5:0] vcnt);
        if ($isunknown(code) || $isunknown(vcnt)) return 0.0;
        if (case_flat_mhz > 0.0) return case_flat_mhz;
        if (code == case_spot_code && vcnt == case_spot_vcnt && dut.final_step)
            return table_mhz[case_corner][code][vcnt] * case_scale + case_spot_mhz;
        return table_mhz[case_corner][code][vcnt] * case_scale;
    endfunction

    // CAL_CLK held low from the case's start, or from a delay after the
    // opening of a given window, for a length or for good (length < 0)
    int  trouble_window;
    real trouble_delay;
    real trouble_length;
    bit  trouble_late;
    bit  clock_blocked;
    int  gates_seen;

    always @(posedge dut.gate) begin
        gates_seen++;
        if (trouble_window > 0 && gates_seen == trouble_window)
            fork begin
                #(trouble_delay);
                if (trouble_late) clock_blocked = 1'b0;
                else begin
                    clock_blocked = 1'b1;
                    if (trouble_length >= 0.0) #(trouble_length) clock_blocked = 1'b0;
                end
            end join_none
    end

    // The frequency relaxes to the new code's value with SETTLE_TAU_NS. The
    // fastest CAL_CLK is taken inside the windows, where the count needs it.
    real f_goal, f_from, f_now, f_fastest;
    real t_change;

    always @(trim or vcnt_code or case_corner or case_scale or case_flat_mhz or case_spot_mhz or dut.final_step) begin
        f_from   = f_now;
        f_goal   = model_mhz(trim, vcnt_code);
        t_change = $realtime;
    end

    initial f_now = 1000.0;

    always begin
        if (cal_en !== 1'b1 || case_dead || clock_blocked) begin
            cal_clk = 1'b0;
            @(posedge cal_en or negedge case_dead or negedge clock_blocked);
        end else if (!(f_goal > 0.0)) begin
            $fatal(1, "no oscillator frequency at TRIM %b, VCNT_CODE %b", trim, vcnt_code);
        end else begin
            if ($realtime - t_change > 30.0 * SETTLE_TAU_NS) f_now = f_goal;
            else f_now = f_goal + (f_from - f_goal) * $exp(-($realtime - t_change) / SETTLE_TAU_NS);
            if (dut.gate && f_now > f_fastest) f_fastest = f_now;
            #(500.0 / f_now) cal_clk = ~cal_clk;
        end
    end

    // ========================================================================
    // Failures
    // ========================================================================

    int    failures;
    string case_label;

    task automatic fail(input string check, input string detail);
        failures++;
        $display("FAIL %-16s  %-14s %s", case_label, check, detail);
    endtask

    // ========================================================================
    // Window counts and counter wrap
    // ========================================================================

    real window_mhz = -1.0;
    int  windows;

    always @(posedge dut.gate) window_mhz = f_goal;

    always @(negedge dut.gate) begin : window_check
        int expected;
        if (!case_dead && trouble_window == 0 && window_mhz > 0.0) begin
            #1000.0;
            windows++;
            expected = $rtoi(window_mhz * REF_PERIOD_NS / 16.0e3 + 0.5);
            if (expected >= COUNT_FULL - COUNT_SLACK) begin
                if (dut.cycles != COUNT_FULL)
                    fail("saturation", $sformatf("count %0d at %.1f MHz, expected %0d",
                                                 dut.cycles, window_mhz, COUNT_FULL));
            end else if (dut.cycles > expected + COUNT_SLACK || dut.cycles + COUNT_SLACK < expected)
                fail("count", $sformatf("count %0d at %.1f MHz, expected %0d",
                                        dut.cycles, window_mhz, expected));
        end
    end

    logic [11:0] cycles_before = 12'd0;

    always @(dut.cycles) begin
        if (cycles_before == COUNT_FULL && dut.cycles == 12'd0)
            fail("wrap", "counter wrapped from 4095 to 0");
        else if (dut.cycles != cycles_before + 12'd1 && dut.cycles != 12'd1 && dut.cycles != 12'd0)
            fail("count_step", $sformatf("counter jumped from %0d to %0d", cycles_before, dut.cycles));
        cycles_before = dut.cycles;
    end

    // ========================================================================
    // Reference answers
    // ========================================================================

    function automatic int ideal_count(input real mhz);
        return $rtoi(mhz * REF_PERIOD_NS / 16.0e3 + 0.5);
    endfunction

    function automatic int distance(input int counted);
        return counted > TARGET ? counted - TARGET : TARGET - counted;
    endfunction

    function automatic bit in_limits(input int counted);
        return counted >= COUNT_LOW && counted <= COUNT_HIGH;
    endfunction

    function automatic bit in_band(input real mhz);
        return mhz >= BAND_LOW_MHZ && mhz <= BAND_HIGH_MHZ;
    endfunction

    function automatic bit code_reaches(input int code);
        bit found;
        found = 1'b0;
        for (int vcnt = 0; vcnt < 64; vcnt++)
            found |= in_limits(ideal_count(model_mhz(code, vcnt)));
        return found;
    endfunction

    function automatic bit reachable();
        bit found;
        found = 1'b0;
        for (int code = 0; code < 8; code++)
            found |= code_reaches(code);
        return found;
    endfunction

    // Lowest code at or below the target at VCNT_CODE 0; -1 where the count
    // of a code lies within COUNT_SLACK of the target, so either answer holds
    function automatic int ideal_trim();
        int answer, counted;
        bit close;
        answer = 7;
        close  = 1'b0;
        for (int code = 7; code >= 0; code--) begin
            counted = ideal_count(model_mhz(code, 0));
            if (counted <= TARGET) answer = code;
            if (distance(counted) <= COUNT_SLACK) close = 1'b1;
        end
        return close ? -1 : answer;
    endfunction

    // ========================================================================
    // One search
    // ========================================================================

    typedef enum {SWEEP, EDGE, DEAD, FLAT, TROUBLE, STUCK, RESTART} kind_t;

    int  searches, unreachable, periods_most;
    real worst_error_mhz;
    string worst_case;

    task automatic run_case(input kind_t kind, input string label);
        int  periods, trim_expected, limit, flat_count, final_expected;
        bit  band_possible, dead;
        real f_final, f_lower, f_upper;

        dead        = kind == DEAD;
        case_dead   = dead;
        case_label  = label;
        f_fastest   = 0.0;
        gates_seen  = 0;
        clock_blocked = trouble_late;
        band_possible = !dead && reachable();
        trim_expected = ideal_trim();
        flat_count    = ideal_count(case_flat_mhz);
        limit         = kind == RESTART ? DONE_LIMIT + 12 : DONE_LIMIT;

        @(posedge ref_clk);
        #(REF_PERIOD_NS / 4.0) start = 1'b1;
        periods = 0;
        while (done && periods < 4) begin
            @(posedge ref_clk) #1.0;
            periods++;
            if (periods == 2) start = 1'b0;
        end
        while (!done && periods < limit) begin
            @(posedge ref_clk) #1.0;
            periods++;
            if (periods == 2)  start = 1'b0;
            if (kind == RESTART && periods == 12) start = 1'b1;
            if (kind == RESTART && periods == 14) start = 1'b0;
        end
        start = 1'b0;
        searches++;
        clock_blocked  = 1'b0;
        trouble_window = 0;
        trouble_late   = 1'b0;

        if (!done) begin
            fail("timeout", $sformatf("DONE not high within %0d reference periods", limit));
            rst_n = 1'b0;
            #(REF_PERIOD_NS) rst_n = 1'b1;
            return;
        end
        if (kind == SWEEP && periods > periods_most) periods_most = periods;
        if (kind == RESTART && periods < 40)
            fail("restart", $sformatf("DONE after %0d periods, before a search from the second START", periods));
        if (cal_en) fail("cal_en", "CAL_EN still high with DONE");
        if (kind == SWEEP && f_fastest > CLOCK_LIMIT)
            fail("clock_limit", $sformatf("CAL_CLK reached %.1f MHz, above the 0.8 ns constraint",
                                          f_fastest));

        f_final = dead ? 0.0 : model_mhz(trim, vcnt_code);
        $fflush();
        $display("CASE %-22s  periods %2d  TRIM %0d  VCNT_CODE %2d  f %7.1f MHz  COUNT %4d  ERROR %0d  fastest %6.1f MHz%0s",
                 label, periods, trim, vcnt_code, f_final, count, error, f_fastest,
                 band_possible || dead || kind == FLAT ? "" : "  band out of reach");

        // Lost CAL_CLK
        if (dead || kind == STUCK) begin
            if (!error) fail("no_clock", "ERROR low without CAL_CLK");
            if (trim != 3'd4 || vcnt_code != 6'd32)
                fail("no_clock", $sformatf("left at TRIM %0d, VCNT_CODE %0d, not the reset code", trim, vcnt_code));
            return;
        end

        // Every setting at one frequency, to probe the count limits
        if (kind == FLAT) begin
            if (count != flat_count)
                fail("limit_count", $sformatf("COUNT %0d, the case is built for %0d", count, flat_count));
            if (error == in_limits(count))
                fail("limit_error", $sformatf("ERROR %0d at COUNT %0d", error, count));
            return;
        end

        // CAL_CLK missing for a while: any answer without ERROR must hold
        if (kind == TROUBLE) begin
            if (!error && !in_band(f_final))
                fail("trouble", $sformatf("ERROR low at %.1f MHz", f_final));
            if (!error && !in_limits(ideal_count(f_final)))
                fail("trouble", $sformatf("ERROR low with the setting's count %0d outside the limits",
                                          ideal_count(f_final)));
            return;
        end

        if (error != !in_limits(count))
            fail("error_count", $sformatf("ERROR %0d at the final COUNT %0d", error, count));
        final_expected = ideal_count(f_final) < COUNT_FULL ? ideal_count(f_final) : COUNT_FULL;
        if (count > final_expected + COUNT_SLACK || count + COUNT_SLACK < final_expected)
            fail("final_count", $sformatf("COUNT %0d, the setting gives %0d", count, final_expected));

        if (!band_possible) begin
            unreachable++;
            if (!error) fail("error_flag", "ERROR low although no code reaches the band");
            if (model_mhz(0, 63) < BAND_LOW_MHZ && (trim != 3'd0 || vcnt_code != 6'd63))
                fail("extreme", "too slow everywhere, but not left at the fastest setting");
            if (model_mhz(7, 0) > BAND_HIGH_MHZ && (trim != 3'd7 || vcnt_code != 6'd0))
                fail("extreme", "too fast everywhere, but not left at the slowest setting");
            return;
        end

        if (!in_band(f_final))
            fail("band", $sformatf("%.1f MHz at TRIM %0d, VCNT_CODE %0d", f_final, trim, vcnt_code));
        if (error) fail("error_flag", "ERROR high although the band was reached");
        if (trim_expected >= 0 && trim != trim_expected &&
            !(trim == trim_expected + 1 && !code_reaches(trim_expected)))
            fail("trim_code", $sformatf("TRIM %0d, lowest code at or below the target is %0d",
                                        trim, trim_expected));
        f_lower = f_final;
        f_upper = f_final;
        if (vcnt_code > 6'd0)  f_lower = model_mhz(trim, vcnt_code - 6'd1);
        if (vcnt_code < 6'd63) f_upper = model_mhz(trim, vcnt_code + 6'd1);
        if (distance(ideal_count(f_final)) > distance(ideal_count(f_lower)) + COUNT_SLACK ||
            distance(ideal_count(f_final)) > distance(ideal_count(f_upper)) + COUNT_SLACK)
            fail("vcnt_nearest", $sformatf("VCNT_CODE %0d at %.1f MHz, neighbours %.1f and %.1f MHz",
                                           vcnt_code, f_final, f_lower, f_upper));
        if (kind == SWEEP && !error && $abs(f_final - CENTRE_MHZ) > worst_error_mhz) begin
            worst_error_mhz = $abs(f_final - CENTRE_MHZ);
            worst_case      = label;
        end
    endtask

    task automatic set_table(input int corner, input real scale);
        case_corner    = corner;
        case_scale     = scale;
        case_flat_mhz  = 0.0;
        case_spot_code = -1;
        case_spot_vcnt = -1;
        case_spot_mhz  = 0.0;
    endtask

    // One setting reads off by a step from the final count on, as a
    // disturbed count would, while its neighbours stay in band
    task automatic set_spot(input int code, input int vcnt, input real step_mhz);
        case_spot_code = code;
        case_spot_vcnt = vcnt;
        case_spot_mhz  = step_mhz;
    endtask

    // CAL_CLK stops in a window, after a delay, for a length or for good
    task automatic set_gap(input int window, input real delay, input real length);
        trouble_window = window;
        trouble_delay  = delay;
        trouble_length = length;
        trouble_late   = 1'b0;
    endtask

    // CAL_CLK starts only a delay after the opening of a window
    task automatic set_late(input int window, input real delay);
        trouble_window = window;
        trouble_delay  = delay;
        trouble_late   = 1'b1;
    endtask

    // ========================================================================
    // Cases
    // ========================================================================

    // Each corner at seven scales covers mismatch and wiring, beyond three
    // sigma. Directed cases follow.
    real scales [7] = '{0.91, 0.94, 0.97, 1.00, 1.03, 1.06, 1.09};

    function automatic int corner_index(input string name);
        for (int corner = 0; corner < corners; corner++)
            if ($sformatf("%0s", corner_name[corner]) == name) return corner;
        $fatal(1, "no corner %0s in the oscillator table", name);
    endfunction

    initial begin
        string path;
        int    slow_corner, fast_corner, tt, ss_hot, ff_cold, concave;
        int    flat_counts [4];
        int    spot_code, spot_vcnt;
        real   spot_steps [2] = '{-20.0, 20.0};

        flat_counts = '{COUNT_LOW, COUNT_LOW - 1, COUNT_HIGH, COUNT_HIGH + 1};
        if (!$value$plusargs("table=%s", path)) $fatal(1, "no +table=FILE given");
        read_table(path);
        failures        = 0;
        worst_error_mhz = 0.0;
        set_table(0, 1.0);
        case_dead       = 1'b0;
        trouble_window  = 0;
        trouble_late    = 1'b0;
        clock_blocked   = 1'b0;
        tt      = corner_index("tt");
        ss_hot  = corner_index("ss_hot");
        ff_cold = corner_index("ff_cold");
        concave = corner_index("tt_concave");

        #(2.5 * REF_PERIOD_NS) rst_n = 1'b1;
        #(2.0 * REF_PERIOD_NS);

        // Sweep of the fitted corners
        slow_corner = 0;
        fast_corner = 0;
        for (int corner = 0; corner < corners; corner++) begin
            if (corner == concave) continue;
            if (table_mhz[corner][0][63] < table_mhz[slow_corner][0][63]) slow_corner = corner;
            if (table_mhz[corner][7][0] > table_mhz[fast_corner][7][0]) fast_corner = corner;
            foreach (scales[i]) begin
                set_table(corner, scales[i]);
                run_case(SWEEP, $sformatf("%0s_x%.2f", corner_name[corner], scales[i]));
            end
        end

        // Band out of reach on both sides, the second past full scale
        set_table(slow_corner, 0.5);
        run_case(EDGE, $sformatf("%0s_x0.50", corner_name[slow_corner]));
        set_table(fast_corner, 3.0);
        run_case(EDGE, $sformatf("%0s_x3.00", corner_name[fast_corner]));

        // Law steep at 0.3 V, where one DAC step jumps the band
        set_table(concave, 0.96);
        run_case(EDGE, "tt_concave_x0.960");
        set_table(concave, 1.063);
        run_case(EDGE, "tt_concave_x1.063");

        // Code 7 in the band at VCNT_CODE 0, never measured by the trim steps
        set_table(ff_cold, 867.0 / table_mhz[ff_cold][7][0]);
        run_case(EDGE, "ff_cold_code7_867");

        // The plain answer 20 MHz low, then high, at its final count
        set_table(ss_hot, 1.0);
        run_case(SWEEP, "ss_hot_plain");
        spot_code = trim;
        spot_vcnt = vcnt_code;
        foreach (spot_steps[i]) begin
            set_table(ss_hot, 1.0);
            set_spot(spot_code, spot_vcnt, spot_steps[i]);
            run_case(EDGE, spot_steps[i] < 0.0 ? "ss_hot_final_dip_20" : "ss_hot_final_bump_20");
        end

        // Final counts just inside and just outside each limit
        foreach (flat_counts[i]) begin
            set_table(tt, 1.0);
            case_flat_mhz = flat_counts[i] * 16.0e3 / REF_PERIOD_NS;
            run_case(FLAT, $sformatf("flat_count_%0d", flat_counts[i]));
        end

        // CAL_CLK gaps, a late start and stops, the last windows included
        set_table(tt, 1.0);
        set_gap(2, 10000.0, 4750.0);
        run_case(TROUBLE, "gap_window_2");
        set_table(ff_cold, 1.0);
        set_late(1, 4300.0);
        run_case(TROUBLE, "late_window_1");
        set_table(tt, 1.0);
        set_gap(10, 10000.0, 2000.0);
        run_case(TROUBLE, "gap_final_window");
        set_gap(9, 15000.0, -1.0);
        run_case(STUCK, "stop_last_search_window");
        run_case(SWEEP, "tt_after_stop_9");
        set_gap(10, 15000.0, -1.0);
        run_case(STUCK, "stop_final_window");
        run_case(SWEEP, "tt_after_stop_10");
        set_gap(5, 15000.0, -1.0);
        run_case(STUCK, "stop_window_5");
        run_case(SWEEP, "tt_after_stop_5");

        // START again during a search, which then begins afresh
        run_case(RESTART, "start_during_search");

        run_case(DEAD, "no_cal_clk");

        if (windows == 0) fail("windows", "no measurement window was seen");
        $display("searches %0d, windows %0d, out of reach %0d", searches, windows, unreachable);
        $display("worst in-band error %.2f MHz from %.0f MHz (%0s), longest sweep search %0d periods",
                 worst_error_mhz, CENTRE_MHZ, worst_case, periods_most);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

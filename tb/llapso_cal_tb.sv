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
    localparam int    TARGET        = 1659;
    localparam int    COUNT_FULL    = 4095;
    localparam int    COUNT_SLACK   = 2;
    localparam int    DONE_LIMIT    = 40;       // reference periods from START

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

    // Case under test: a corner's table times a scale, or no clock at all
    int  case_corner;
    real case_scale;
    bit  case_dead;

    function automatic real model_mhz(input logic [2:0] code, input logic [5:0] vcnt);
        if ($isunknown(code) || $isunknown(vcnt)) return 0.0;
        return table_mhz[case_corner][code][vcnt] * case_scale;
    endfunction

    // The frequency relaxes to the new code's value with SETTLE_TAU_NS. The
    // fastest CAL_CLK is taken inside the windows, where the count needs it.
    real f_goal, f_from, f_now, f_fastest;
    real t_change;

    always @(trim or vcnt_code or case_corner or case_scale) begin
        f_from   = f_now;
        f_goal   = model_mhz(trim, vcnt_code);
        t_change = $realtime;
    end

    initial f_now = 1000.0;

    always begin
        if (cal_en !== 1'b1 || case_dead) begin
            cal_clk = 1'b0;
            @(posedge cal_en or negedge case_dead);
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
        if (!case_dead && window_mhz > 0.0) begin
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

    function automatic bit in_band(input real mhz);
        return mhz >= BAND_LOW_MHZ && mhz <= BAND_HIGH_MHZ;
    endfunction

    function automatic bit reachable();
        bit found;
        found = 1'b0;
        for (int code = 0; code < 8; code++)
            for (int vcnt = 0; vcnt < 64; vcnt++)
                found |= in_band(model_mhz(code, vcnt));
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

    int searches, unreachable;

    task automatic run_case(input int corner, input real scale, input bit directed, input bit dead,
                            input string label);
        int  periods, trim_expected;
        bit  band_possible;
        real f_final, f_lower, f_upper;

        case_corner = corner;
        case_scale  = scale;
        case_dead   = dead;
        case_label  = label;
        f_fastest   = 0.0;
        band_possible = !dead && reachable();
        trim_expected = ideal_trim();

        @(posedge ref_clk);
        #(REF_PERIOD_NS / 4.0) start = 1'b1;
        periods = 0;
        while (done && periods < 4) begin
            @(posedge ref_clk) #1.0;
            periods++;
        end
        while (!done && periods < DONE_LIMIT) begin
            @(posedge ref_clk) #1.0;
            periods++;
            if (periods == 2) start = 1'b0;
        end
        start = 1'b0;
        searches++;

        if (!done) begin
            fail("timeout", $sformatf("DONE not high within %0d reference periods", DONE_LIMIT));
            rst_n = 1'b0;
            #(REF_PERIOD_NS) rst_n = 1'b1;
            return;
        end
        if (cal_en) fail("cal_en", "CAL_EN still high with DONE");
        if (!directed && f_fastest > CLOCK_LIMIT)
            fail("clock_limit", $sformatf("CAL_CLK reached %.1f MHz, above the 0.8 ns constraint",
                                          f_fastest));

        f_final = dead ? 0.0 : model_mhz(trim, vcnt_code);
        $fflush();
        $display("CASE %-16s  periods %2d  TRIM %0d  VCNT_CODE %2d  f %7.1f MHz  COUNT %4d  ERROR %0d  fastest %6.1f MHz%0s",
                 label, periods, trim, vcnt_code, f_final, count, error, f_fastest,
                 band_possible || dead ? "" : "  band out of reach");

        if (dead) begin
            if (!error) fail("no_clock", "ERROR low without CAL_CLK");
            if (trim != 3'd4 || vcnt_code != 6'd32)
                fail("no_clock", $sformatf("left at TRIM %0d, VCNT_CODE %0d, not the reset code", trim, vcnt_code));
            return;
        end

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
        if (trim_expected >= 0 && trim != trim_expected)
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
    endtask

    // ========================================================================
    // Cases
    // ========================================================================

    // Each corner at five scales covers mismatch and wiring. Two more scales
    // put the band out of reach on both sides, one of them past the
    // counter's full scale, and a last case runs without CAL_CLK.
    real scales [5] = '{0.94, 0.97, 1.00, 1.03, 1.06};

    initial begin
        string path;
        int    slow_corner, fast_corner;

        if (!$value$plusargs("table=%s", path)) $fatal(1, "no +table=FILE given");
        read_table(path);
        failures = 0;
        case_corner = 0;
        case_scale  = 1.0;
        case_dead   = 1'b0;

        #(2.5 * REF_PERIOD_NS) rst_n = 1'b1;
        #(2.0 * REF_PERIOD_NS);

        slow_corner = 0;
        fast_corner = 0;
        for (int corner = 0; corner < corners; corner++) begin
            if (table_mhz[corner][0][63] < table_mhz[slow_corner][0][63]) slow_corner = corner;
            if (table_mhz[corner][7][0] > table_mhz[fast_corner][7][0]) fast_corner = corner;
            foreach (scales[i])
                run_case(corner, scales[i], 1'b0, 1'b0, $sformatf("%0s_x%.2f", corner_name[corner], scales[i]));
        end
        run_case(slow_corner, 0.5, 1'b1, 1'b0, $sformatf("%0s_x0.50", corner_name[slow_corner]));
        run_case(fast_corner, 3.0, 1'b1, 1'b0, $sformatf("%0s_x3.00", corner_name[fast_corner]));
        run_case(0, 1.0, 1'b1, 1'b1, "no_cal_clk");

        if (windows == 0) fail("windows", "no measurement window was seen");
        $display("searches %0d, windows %0d, out of reach %0d", searches, windows, unreachable);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

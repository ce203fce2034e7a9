// ----------------------------------------------------------------------------
// llapso_cal.sv: start-up frequency calibration search of llapso
// ----------------------------------------------------------------------------

module llapso_cal #(
    // 870 MHz seen through the prescaler over one reference period
    parameter logic [11:0] TARGET     = 12'd1659,

    // Final counts that clear ERROR. With one count of error either way
    // they hold the carrier within 860.37 to 879.76 MHz.
    parameter logic [11:0] COUNT_LOW  = 12'd1642,
    parameter logic [11:0] COUNT_HIGH = 12'd1677
) (
    input  logic        REF_CLK,
    input  logic        RST_N,
    input  logic        START,
    input  logic        CAL_CLK,
    output logic        CAL_EN,
    output logic [2:0]  TRIM,
    output logic [5:0]  VCNT_CODE,
    output logic [11:0] COUNT,
    output logic        DONE,
    output logic        ERROR
);

    localparam logic [2:0]  TRIM_RESET  = 3'd4;
    localparam logic [5:0]  VCNT_RESET  = 6'd32;
    localparam logic [11:0] COUNT_FULL  = 12'hfff;

    // ========================================================================
    // Reference domain: reset and start
    // ========================================================================

    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge REF_CLK or negedge RST_N)
        if (!RST_N) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    logic [2:0] start_sync;
    logic       launch;

    always_ff @(posedge REF_CLK or negedge reset_n)
        if (!reset_n) start_sync <= 3'b000;
        else          start_sync <= {start_sync[1:0], START};

    assign launch = start_sync[1] & ~start_sync[2];

    // ========================================================================
    // LO domain: prescaler and window counter
    // ========================================================================

    // The LO-domain registers take the synchronised reset asynchronously.
    // It is released only while CAL_EN is low, when CAL_CLK is held low, so
    // no recovery or removal check applies.

    // Ripple prescaler, CAL_CLK / 16
    logic divide_2, divide_4, divide_8, divide_16;

    always_ff @(posedge CAL_CLK or negedge reset_n)
        if (!reset_n) divide_2 <= 1'b0;
        else          divide_2 <= ~divide_2;

    always_ff @(posedge divide_2 or negedge reset_n)
        if (!reset_n) divide_4 <= 1'b0;
        else          divide_4 <= ~divide_4;

    always_ff @(posedge divide_4 or negedge reset_n)
        if (!reset_n) divide_8 <= 1'b0;
        else          divide_8 <= ~divide_8;

    always_ff @(posedge divide_8 or negedge reset_n)
        if (!reset_n) divide_16 <= 1'b0;
        else          divide_16 <= ~divide_16;

    // Gate synchroniser, with the previous level for the opening edge
    logic        gate;
    logic [2:0]  gate_sync;
    logic        window;
    logic [11:0] cycles;

    always_ff @(posedge divide_16 or negedge reset_n)
        if (!reset_n) gate_sync <= 3'b000;
        else          gate_sync <= {gate_sync[1:0], gate};

    assign window = gate_sync[1];

    // Saturating count of prescaled cycles inside the window
    always_ff @(posedge divide_16 or negedge reset_n)
        if (!reset_n)
            cycles <= 12'd0;
        else if (window && !gate_sync[2])
            cycles <= 12'd1;
        else if (window && cycles != COUNT_FULL)
            cycles <= cycles + 12'd1;

    // ========================================================================
    // Reference domain: window acknowledge
    // ========================================================================

    // The synchronised gate returns as an acknowledge two reference edges
    // late. Each window must be seen closed when the next one opens, and
    // open when its own gate falls. The last window must also be seen
    // closed one period after its gate falls, so a CAL_CLK that stops in
    // it is caught.
    logic [1:0] ack_sync;
    logic       ack;

    always_ff @(posedge REF_CLK or negedge reset_n)
        if (!reset_n) ack_sync <= 2'b00;
        else          ack_sync <= {ack_sync[0], window};

    assign ack = ack_sync[1];

    // ========================================================================
    // Reference domain: search
    // ========================================================================

    // Each step takes three reference periods: the new code settles, the
    // window is open, and the count is left to freeze before it is read.
    // The chosen setting is measured once more, and two periods after that
    // confirm that its window opened and closed.
    typedef enum logic [2:0] {IDLE, SETTLE, OPEN, FREEZE, CONFIRM, CLOSE} state_t;

    state_t      state;
    logic        tuning;
    logic        final_step;
    logic        stepped;
    logic        retried;
    logic [2:0]  bit_index;
    logic [2:0]  trim_base;
    logic [5:0]  vcnt_base;
    logic [11:0] count_low;
    logic [11:0] count_high;
    logic        low_seen;
    logic        high_seen;
    logic        measured;
    logic        miss;
    logic        clock_fault;

    // Decision on the count just read
    logic        above;
    logic        in_limits;
    logic [2:0]  trim_next;
    logic [5:0]  vcnt_next;
    logic [11:0] count_low_next;
    logic [11:0] count_high_next;
    logic        low_seen_next;
    logic        high_seen_next;

    always_comb begin
        above           = cycles > TARGET;
        in_limits       = cycles >= COUNT_LOW && cycles <= COUNT_HIGH;
        trim_next       = trim_base;
        vcnt_next       = vcnt_base;
        count_low_next  = count_low;
        count_high_next = count_high;
        low_seen_next   = low_seen;
        high_seen_next  = high_seen;

        // A trim bit is set while too fast, a VCNT_CODE bit kept while not
        if (!tuning && above)  trim_next = trim_base | (3'd1 << bit_index);
        if (tuning  && !above) vcnt_next = vcnt_base | (6'd1 << bit_index);

        if (!above) begin
            count_low_next = cycles;
            low_seen_next  = 1'b1;
        end else if (tuning) begin
            count_high_next = cycles;
            high_seen_next  = 1'b1;
        end
    end

    // Chosen VCNT_CODE: the last code at or below the target, or the one
    // above it, whichever count lies nearer. With no count at or below the
    // target, code 0 is taken unmeasured, which the final count settles.
    logic [11:0] below_error;
    logic [11:0] above_error;
    logic        take_above;
    logic [5:0]  vcnt_final;

    always_comb begin
        below_error = TARGET - count_low_next;
        above_error = count_high_next - TARGET;
        take_above  = low_seen_next && high_seen_next && above_error < below_error;
        vcnt_final  = take_above ? vcnt_next + 6'd1 : vcnt_next;
    end

    // A final count outside the limits is first met by one DAC step toward
    // the band and a count there, which mends a setting that reads low or
    // high on its own while its neighbour is in band.
    logic slow;
    logic step;

    assign slow = cycles < COUNT_LOW;
    assign step = !in_limits && !stepped && (slow ? VCNT_CODE != 6'd63 : VCNT_CODE != 6'd0);

    // A miss after that step, with the trim code below 7 and VCNT_CODE
    // below 63, comes from a DAC step across the band at the steep end of
    // that code's span. The VCNT_CODE search is then run once more on the
    // next slower code, where the target lies higher.
    logic retry;

    assign retry = !in_limits && !retried && TRIM != 3'd7 && VCNT_CODE != 6'd63;

    assign clock_fault = (state == SETTLE  && measured && !ack) ||
                         (state == FREEZE  && ack) ||
                         (state == CONFIRM && !ack) ||
                         (state == CLOSE   && ack);

    always_ff @(posedge REF_CLK or negedge reset_n) begin
        if (!reset_n) begin
            state      <= IDLE;
            tuning     <= 1'b0;
            final_step <= 1'b0;
            stepped    <= 1'b0;
            retried    <= 1'b0;
            bit_index  <= 3'd0;
            trim_base  <= 3'd0;
            vcnt_base  <= 6'd0;
            count_low  <= 12'd0;
            count_high <= 12'd0;
            low_seen   <= 1'b0;
            high_seen  <= 1'b0;
            measured   <= 1'b0;
            miss       <= 1'b0;
            gate       <= 1'b0;
            CAL_EN     <= 1'b0;
            TRIM       <= TRIM_RESET;
            VCNT_CODE  <= VCNT_RESET;
            COUNT      <= 12'd0;
            DONE       <= 1'b0;
            ERROR      <= 1'b0;
        end else begin
            case (state)
                SETTLE: begin
                    state <= OPEN;
                    gate  <= 1'b1;
                end

                OPEN: begin
                    state <= FREEZE;
                    gate  <= 1'b0;
                end

                FREEZE: begin
                    COUNT    <= cycles;
                    measured <= 1'b1;
                    state    <= SETTLE;

                    // Code 0, taken unmeasured, is now known below the
                    // target. Code 1 replaces it where nearer.
                    if (final_step && !low_seen && high_seen && !above &&
                        count_high - TARGET < TARGET - cycles) begin
                        low_seen  <= 1'b1;
                        VCNT_CODE <= VCNT_CODE + 6'd1;
                    end else if (final_step && step) begin
                        stepped   <= 1'b1;
                        VCNT_CODE <= slow ? VCNT_CODE + 6'd1 : VCNT_CODE - 6'd1;
                    end else if (final_step && retry) begin
                        final_step <= 1'b0;
                        retried    <= 1'b1;
                        bit_index  <= 3'd5;
                        vcnt_base  <= 6'd0;
                        low_seen   <= 1'b0;
                        high_seen  <= 1'b0;
                        TRIM       <= TRIM + 3'd1;
                        VCNT_CODE  <= 6'd32;
                    end else if (final_step) begin
                        state <= CONFIRM;
                        miss  <= !in_limits;
                    end else begin
                        trim_base  <= trim_next;
                        vcnt_base  <= vcnt_next;
                        count_low  <= count_low_next;
                        count_high <= count_high_next;
                        low_seen   <= low_seen_next;
                        high_seen  <= high_seen_next;
                        bit_index  <= bit_index - 3'd1;

                        if (!tuning && bit_index == 3'd0) begin
                            tuning    <= 1'b1;
                            bit_index <= 3'd5;
                            TRIM      <= trim_next;
                            VCNT_CODE <= 6'd32;
                        end else if (!tuning) begin
                            TRIM <= trim_next + (3'd1 << (bit_index - 3'd1)) - 3'd1;
                        end else if (bit_index != 3'd0) begin
                            VCNT_CODE <= vcnt_next | (6'd1 << (bit_index - 3'd1));
                        end else begin
                            final_step <= 1'b1;
                            VCNT_CODE  <= vcnt_final;
                        end
                    end
                end

                CONFIRM:
                    state <= CLOSE;

                CLOSE: begin
                    state  <= IDLE;
                    CAL_EN <= 1'b0;
                    DONE   <= 1'b1;
                    ERROR  <= miss;
                end

                default:
                    state <= IDLE;
            endcase

            // Missing acknowledge: CAL_CLK is absent, so the search stops
            if (clock_fault) begin
                state     <= IDLE;
                gate      <= 1'b0;
                CAL_EN    <= 1'b0;
                TRIM      <= TRIM_RESET;
                VCNT_CODE <= VCNT_RESET;
                DONE      <= 1'b1;
                ERROR     <= 1'b1;
            end

            // START, also during a search, which then begins afresh. The
            // first SETTLE checks no acknowledge, because a window left
            // open by a lost CAL_CLK is still flushing through it.
            if (launch) begin
                state      <= SETTLE;
                tuning     <= 1'b0;
                final_step <= 1'b0;
                stepped    <= 1'b0;
                retried    <= 1'b0;
                bit_index  <= 3'd2;
                trim_base  <= 3'd0;
                vcnt_base  <= 6'd0;
                low_seen   <= 1'b0;
                high_seen  <= 1'b0;
                measured   <= 1'b0;
                gate       <= 1'b0;
                CAL_EN     <= 1'b1;
                TRIM       <= 3'd3;
                VCNT_CODE  <= 6'd0;
                DONE       <= 1'b0;
                ERROR      <= 1'b0;
            end
        end
    end

endmodule

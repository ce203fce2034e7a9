// ----------------------------------------------------------------------------
// llapso_cal_reset_tb.sv: outputs of llapso_cal known after reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module llapso_cal_reset_tb;

    localparam real REF_PERIOD_NS = 1.0e9 / 32768.0;

    logic        ref_clk = 1'b0;
    logic        rst_n   = 1'b1;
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

    // Every output bit, in one vector
    wire [23:0] outputs = {cal_en, trim, vcnt_code, count, done, error};

    // A bit counts once if it is X or Z at any of the checks
    logic [23:0] unknown = '0;

    task automatic check(input string when);
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                if (!unknown[i]) $display("unknown output bit %0d %s (%b)", i, when, outputs[i]);
                unknown[i] = 1'b1;
            end
    endtask

    // Reset is asserted from power-up with START and CAL_CLK still unknown,
    // checked while it is held and after its release
    initial begin
        start   = 1'bx;
        cal_clk = 1'bx;
        #(REF_PERIOD_NS / 3.0) rst_n = 1'b0;
        #1.0 check("just after RST_N fell");
        start   = 1'b0;
        cal_clk = 1'b0;
        #(3.0 * REF_PERIOD_NS) check("with RST_N held low");
        rst_n = 1'b1;
        #(4.0 * REF_PERIOD_NS) check("four periods after RST_N rose");

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule

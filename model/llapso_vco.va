// ----------------------------------------------------------------------------
// llapso_vco.va: phase model of the llapso oscillator
// ----------------------------------------------------------------------------

`include "disciplines.vams"
`include "constants.vams"

module llapso_vco(VDD, VSS, EN, VCNT, IBIAS, TRIM0, TRIM1, TRIM2, CAL_EN, LO_P, LO_N, CAL_CLK);
    inout VDD, VSS, EN, VCNT, IBIAS, TRIM0, TRIM1, TRIM2, CAL_EN, LO_P, LO_N, CAL_CLK;
    electrical VDD, VSS, EN, VCNT, IBIAS, TRIM0, TRIM1, TRIM2, CAL_EN, LO_P, LO_N, CAL_CLK;
    electrical phase, envelope;

    // ========================================================================
    // Parameters
    // ========================================================================

    // law of llapso/model.py, one corner's fit
    parameter real f_low_code0_mhz  = 900.0  from (0:inf);
    parameter real f_low_code2_mhz  = 670.0  from (0:inf);
    parameter real f_low_code5_mhz  = 500.0  from (0:inf);
    parameter real f_low_code7_mhz  = 435.0  from (0:inf);
    parameter real f_high_code0_mhz = 1085.0 from (0:inf);
    parameter real f_high_code2_mhz = 845.0  from (0:inf);
    parameter real f_high_code5_mhz = 590.0  from (0:inf);
    parameter real f_high_code7_mhz = 500.0  from (0:inf);
    parameter real bow              = 0.0;
    parameter real knee             = 0.0;
    parameter real swing_v          = 1.2    from (0:inf);
    parameter real level_v          = 0.6    from (0:inf);
    parameter real tau_ns           = 10.0   from (0:inf);

    // pins
    parameter real r_out            = 100.0  from (0:inf);
    parameter real r_ibias          = 6.9e3 from (0:inf);
    parameter real sharpness        = 3.0    from (0:inf);
    parameter real logic_width      = 0.02   from (0:inf);

    real supply, on, cal, code, x, weight0, weight2, weight5, weight7;
    real period_low, period_high, centre, half_span, shape, freq, wave, high, mid;

    analog function real level;
        input value, threshold, width;
        real value, threshold, width;
        level = 0.5 * (1.0 + tanh((value - threshold) / width));
    endfunction

    analog begin
        supply = V(VDD, VSS);

        // logic inputs, smooth about half the supply
        on   = level(V(EN, VSS), supply / 2.0, logic_width);
        cal  = level(V(CAL_EN, VSS), supply / 2.0, logic_width);
        code = level(V(TRIM0, VSS), supply / 2.0, logic_width)
             + 2.0 * level(V(TRIM1, VSS), supply / 2.0, logic_width)
             + 4.0 * level(V(TRIM2, VSS), supply / 2.0, logic_width);

        // DAC range only
        x = (V(VCNT, VSS) - 0.6) / 0.3;
        x = min(max(x, -1.0), 1.0);

        // period at each Vcnt end, cubic through codes 0, 2, 5 and 7
        weight0 = (code - 2.0) * (code - 5.0) * (code - 7.0) / -70.0;
        weight2 = code * (code - 5.0) * (code - 7.0) / 30.0;
        weight5 = code * (code - 2.0) * (code - 7.0) / -30.0;
        weight7 = code * (code - 2.0) * (code - 5.0) / 70.0;
        period_low  = weight0 / f_low_code0_mhz + weight2 / f_low_code2_mhz
                    + weight5 / f_low_code5_mhz + weight7 / f_low_code7_mhz;
        period_high = weight0 / f_high_code0_mhz + weight2 / f_high_code2_mhz
                    + weight5 / f_high_code5_mhz + weight7 / f_high_code7_mhz;

        // cubic in Vcnt of the log-frequency, with the knee at the top
        centre    = -0.5 * (ln(period_low) + ln(period_high));
        half_span = 0.5 * (ln(period_low) - ln(period_high));
        shape     = x + bow * (x * x - 1.0) + knee * x * (x * x - 1.0);
        freq      = 1e6 * exp(centre + half_span * shape);

        // The phase integrator never shortens the step by itself, so a coarse
        // transient step would alias the carrier. Bound it to 1/40 of a period,
        // which leaves a measurement its 20 points a cycle. In power-down the
        // phase stands still, so the bound is relaxed a millionfold there to
        // keep long sleeps of a receiver-level run fast.
        $bound_step(0.025 / (freq * max(on, 1e-6)));

        // Phase in cycles, while enabled. The leak only defines the node at
        // the operating point, and stays below 1e-15 of the integrating current.
        I(phase) <+ 1e-12 * (ddt(V(phase)) - on * freq) + 1e-21 * V(phase);

        // envelope after EN, first order
        I(envelope) <+ 1e-6 * (1e-9 * tau_ns * ddt(V(envelope)) - (on - V(envelope)));

        // outputs in antiphase, low in power-down
        wave = tanh(sharpness * sin(`M_TWO_PI * V(phase))) / tanh(sharpness);
        mid  = V(envelope) * level_v;
        high = V(envelope) * swing_v / 2.0;
        I(LO_P, VSS)    <+ (V(LO_P, VSS) - (mid + high * wave)) / r_out;
        I(LO_N, VSS)    <+ (V(LO_N, VSS) - (mid - high * wave)) / r_out;
        I(CAL_CLK, VSS) <+ (V(CAL_CLK, VSS) - cal * (mid + high * wave)) / r_out;

        // IBIAS sinks its reference current near the bias diode's level
        I(IBIAS, VSS) <+ V(IBIAS, VSS) / r_ibias;
    end
endmodule

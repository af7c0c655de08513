// ---------------------------------------------------------------------------
// oliwid.sv   Real-number model of the Oliwid bias generator
// ---------------------------------------------------------------------------

module oliwid #(
    // fitted at one corner by benches/model.py
    parameter real I_READ       = 2.0e-6,   // A, sink at the read code, VDD_READ and T_READ_C
    parameter real P            = 1.6008,     // loop law I ~ R^-p at the read code and T_READ_C
    parameter real Q            = 0.3062,     // rise of p with the current
    parameter real P_T          = 0.0,      // 1/K, change of P with temperature
    parameter real P_TT         = 0.0,      // 1/K^2
    parameter real Q_T          = 0.0,      // 1/K, change of Q with temperature
    parameter real Q_TT         = 0.0,      // 1/K^2
    parameter real M            = 1.0,      // temperature exponent, I ~ T^m near T_READ_C
    parameter real M_CURVE      = 0.0,      // change of m with ln T
    parameter real K_VDD        = 0.0,      // 1/V, relative change with the supply
    parameter real TEST_GAIN    = 1.0,      // TEST copy against one sink

    // 200 nA range, one of ten reference units by design
    parameter real LOW_RATIO    = 0.1,      // low range against the 2.0 uA range at T_READ_C
    parameter real LOW_RATIO_T  = 0.0,      // 1/K, relative change of LOW_RATIO with temperature
    parameter real LOW_RATIO_TT = 0.0,      // 1/K^2

    // operating temperature
    parameter real TEMP_C       = 25.0,

    // resistor string and bank, as in python/oliwid_calc/design.toml
    parameter real RBASE        = 101558.7,
    parameter real RLSB         = 609.6,
    parameter real RSW_0        = 7.8,
    parameter real RSW_1        = 15.6,
    parameter real RSW_2        = 27.3,
    parameter real RSW_3        = 50.9,
    parameter real RSW_4        = 97.9,
    parameter int  BANK_UNITS   = 31,
    parameter real BANK_DIVISOR = 136.0,

    parameter int  READ_CODE    = 16,
    parameter real VDD_READ     = 1.8,
    parameter real T_READ_C     = 25.0
) (
    input  real  vdd,
    input  real  vss,
    input  logic en,
    input  logic trim0,
    input  logic trim1,
    input  logic trim2,
    input  logic trim3,
    input  logic trim4,
    input  logic tmode,
    input  logic low_range,
    output real  iout0,
    output real  iout1,
    output real  iout2,
    output real  iout3,
    output real  iout4,
    output real  iout5,
    output real  iout6,
    output real  iout7,
    output real  test
);

    localparam real KELVIN = 273.15;

    // -----------------------------------------------------------------------
    // Widlar resistance at a code
    // -----------------------------------------------------------------------
    function automatic real resistance(input int word);
        real total;
        total = RBASE;
        total += (word & 1)  ? RSW_0 : 1.0  * RLSB;
        total += (word & 2)  ? RSW_1 : 2.0  * RLSB;
        total += (word & 4)  ? RSW_2 : 4.0  * RLSB;
        total += (word & 8)  ? RSW_3 : 8.0  * RLSB;
        total += (word & 16) ? RSW_4 : 16.0 * RLSB;
        return total;
    endfunction

    // -----------------------------------------------------------------------
    // Share of the loop current left to the sinks by the bank
    // -----------------------------------------------------------------------
    function automatic real bank_share(input int word);
        return 1.0 - real'(BANK_UNITS - word) / BANK_DIVISOR;
    endfunction

    // -----------------------------------------------------------------------
    // Sink current of a known, enabled part
    // -----------------------------------------------------------------------
    function automatic real sink_current(input real supply, input int word);
        real stretch;
        real warm;
        real kelvin_ratio;
        real exponent;
        real curvature;

        stretch      = $ln(resistance(READ_CODE) / resistance(word));
        warm         = TEMP_C - T_READ_C;
        kelvin_ratio = $ln((TEMP_C + KELVIN) / (T_READ_C + KELVIN));
        exponent     = P + P_T * warm + P_TT * warm * warm;
        curvature    = Q + Q_T * warm + Q_TT * warm * warm;

        return I_READ * $exp(exponent * stretch + curvature * stretch * stretch)
             * bank_share(word) / bank_share(READ_CODE)
             * $exp((M + M_CURVE * kelvin_ratio) * kelvin_ratio)
             * (1.0 + K_VDD * (supply - VDD_READ));
    endfunction

    // -----------------------------------------------------------------------
    // Low range against the 2.0 uA range
    // -----------------------------------------------------------------------
    function automatic real low_ratio();
        real warm;

        warm = TEMP_C - T_READ_C;
        return LOW_RATIO * (1.0 + LOW_RATIO_T * warm + LOW_RATIO_TT * warm * warm);
    endfunction

    // -----------------------------------------------------------------------
    // Enable, trim word, range and test mode
    // -----------------------------------------------------------------------
    // A real cannot hold x, so an unknown enable, trim word or range shows as
    // NaN on every output. An unknown tmode reaches TEST alone, because the
    // sinks do not depend on it. A low enable turns every output off whatever
    // the rest.
    localparam real NAN = 0.0 / 0.0;

    logic [4:0] code;
    logic       word_known;
    logic       range_known;
    real        sink;
    real        copy;

    assign code        = {trim4, trim3, trim2, trim1, trim0};
    assign word_known  = (^code !== 1'bx);
    assign range_known = (low_range === 1'b0 || low_range === 1'b1);

    assign sink = (en === 1'b0)                                ? 0.0
                : (en !== 1'b1 || !word_known || !range_known) ? NAN
                : (low_range === 1'b1)                         ? low_ratio() * sink_current(vdd - vss, code)
                : sink_current(vdd - vss, code);

    assign copy = (en === 1'b0)                 ? 0.0
                : (sink != sink)                ? NAN
                : (tmode === 1'b1)              ? TEST_GAIN * sink
                : (tmode === 1'b0)              ? 0.0
                : NAN;

    // -----------------------------------------------------------------------
    // Outputs, sink current into each pin
    // -----------------------------------------------------------------------
    assign iout0 = sink;
    assign iout1 = sink;
    assign iout2 = sink;
    assign iout3 = sink;
    assign iout4 = sink;
    assign iout5 = sink;
    assign iout6 = sink;
    assign iout7 = sink;
    assign test  = copy;

endmodule

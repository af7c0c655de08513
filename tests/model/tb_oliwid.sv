// ---------------------------------------------------------------------------
// tb_oliwid.sv   Self-checking testbench of the Oliwid model
// ---------------------------------------------------------------------------

module tb_oliwid;

    real        vdd;
    real        vss;
    logic       en;
    logic [4:0] trim;
    logic       tmode;
    logic       low_range;
    real        iout [8];
    real        test;

    int failures;
    int checks;

    real        bank_iout [8];
    real        bank_test;
    real        cold_iout [8];
    real        cold_test;

    oliwid dut (
        .vdd(vdd), .vss(vss), .en(en), .tmode(tmode), .low_range(low_range),
        .trim0(trim[0]), .trim1(trim[1]), .trim2(trim[2]), .trim3(trim[3]), .trim4(trim[4]),
        .iout0(iout[0]), .iout1(iout[1]), .iout2(iout[2]), .iout3(iout[3]),
        .iout4(iout[4]), .iout5(iout[5]), .iout6(iout[6]), .iout7(iout[7]),
        .test(test)
    );

    // loop law held flat, so that the bank alone sets the code law
    oliwid #(.P(0.0), .Q(0.0)) bank_dut (
        .vdd(vdd), .vss(vss), .en(en), .tmode(tmode), .low_range(low_range),
        .trim0(trim[0]), .trim1(trim[1]), .trim2(trim[2]), .trim3(trim[3]), .trim4(trim[4]),
        .iout0(bank_iout[0]), .iout1(bank_iout[1]), .iout2(bank_iout[2]), .iout3(bank_iout[3]),
        .iout4(bank_iout[4]), .iout5(bank_iout[5]), .iout6(bank_iout[6]), .iout7(bank_iout[7]),
        .test(bank_test)
    );

    // away from the read temperature, with every temperature term set
    oliwid #(.TEMP_C(-40.0), .P_T(8.0e-4), .P_TT(-1.0e-6), .Q_T(1.0e-3), .Q_TT(2.0e-6),
             .M(0.95), .M_CURVE(0.1),
             .LOW_RATIO(0.1004), .LOW_RATIO_T(3.0e-6), .LOW_RATIO_TT(-2.0e-8)) cold_dut (
        .vdd(vdd), .vss(vss), .en(en), .tmode(tmode), .low_range(low_range),
        .trim0(trim[0]), .trim1(trim[1]), .trim2(trim[2]), .trim3(trim[3]), .trim4(trim[4]),
        .iout0(cold_iout[0]), .iout1(cold_iout[1]), .iout2(cold_iout[2]), .iout3(cold_iout[3]),
        .iout4(cold_iout[4]), .iout5(cold_iout[5]), .iout6(cold_iout[6]), .iout7(cold_iout[7]),
        .test(cold_test)
    );

    // -----------------------------------------------------------------------
    // Helpers
    // -----------------------------------------------------------------------
    function automatic bit unknown(input real value);
        return value != value;
    endfunction

    task automatic verify(input bit condition, input string what);
        checks++;
        if (condition) begin
            $display("PASS %s", what);
        end else begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    function automatic bit any_unknown();
        bit found = unknown(test);
        foreach (iout[k]) found |= unknown(iout[k]);
        return found;
    endfunction

    function automatic bit all_unknown();
        bit found = unknown(test);
        foreach (iout[k]) found &= unknown(iout[k]);
        return found;
    endfunction

    function automatic bit all_zero();
        bit found = (test == 0.0);
        foreach (iout[k]) found &= (iout[k] == 0.0);
        return found;
    endfunction

    function automatic bit sinks_equal();
        bit found = 1'b1;
        foreach (iout[k]) found &= (iout[k] == iout[0]);
        return found;
    endfunction

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------
    real previous;
    real sink_off;
    real expected;
    real at_top;
    real stretch;
    real warm;
    real kelvin_ratio;
    bit  rising;
    bit  equal;
    bit  bank_law;
    bit  low_law;
    bit  same;
    real full_range [32];

    initial begin
        failures = 0;
        checks   = 0;
        vss      = 0.0;
        vdd      = 1.8;

        // power-up with the pins still undriven
        #1;
        verify(all_unknown(), "unknown en and trim word show as NaN on every output");
        en    = 1'b1;
        #1;
        verify(all_unknown(), "unknown trim word with en high shows as NaN on every output");
        trim  = 5'd16;
        tmode = 1'b0;
        #1;
        verify(all_unknown(), "unknown low_range with en, trim and tmode driven shows as NaN on every output");
        low_range = 1'b0;
        #1;
        verify(!any_unknown(), "no output stays unknown once en, trim, tmode and low_range are driven");

        // trim law
        rising   = 1'b1;
        equal    = 1'b1;
        previous = 0.0;
        for (int code = 0; code < 32; code++) begin
            trim = code[4:0];
            #1;
            rising &= (iout[0] > previous) && (iout[0] > 0.0);
            equal  &= sinks_equal() && (test == 0.0);
            previous = iout[0];
            full_range[code] = iout[0];
        end
        verify(rising, "sink current rises strictly from code 0 to 31");
        verify(equal, "eight sinks equal and TEST off at every code");

        trim = 5'd16;
        #1;
        verify(iout[0] == 2.0e-6, "2.0 uA at the read code with the default parameters");

        // R(16) = 101558.7 + 97.9 + 15 * 609.6 and R(31) = 101558.7 + 199.5 ohm
        trim = 5'd31;
        #1;
        stretch  = $ln(110800.6 / 101758.2);
        expected = 2.0e-6 * $exp(1.6008 * stretch + 0.3062 * stretch * stretch) * 136.0 / 121.0;
        verify($abs(iout[0] / expected - 1.0) < 1.0e-9, "code 31 follows the loop law and the bank");
        at_top = iout[0];

        // R(0) = 101558.7 + 31 * 609.6 ohm
        trim = 5'd0;
        #1;
        stretch  = $ln(110800.6 / 120456.3);
        expected = 2.0e-6 * $exp(1.6008 * stretch + 0.3062 * stretch * stretch) * 105.0 / 121.0;
        verify($abs(iout[0] / expected - 1.0) < 1.0e-9, "code 0 follows the loop law and the bank");

        // bank alone
        bank_law = 1'b1;
        for (int code = 0; code < 32; code++) begin
            trim = code[4:0];
            #1;
            bank_law &= $abs(bank_iout[0] / (2.0e-6 * (105.0 + code) / 121.0) - 1.0) < 1.0e-12;
        end
        verify(bank_law, "with p and q at zero the sinks follow (105 + c) / 121");

        // temperature law at -40 C, 65 K below the read temperature
        trim = 5'd0;
        #1;
        stretch      = $ln(110800.6 / 120456.3);
        warm         = -65.0;
        kelvin_ratio = $ln(233.15 / 298.15);
        expected     = 2.0e-6 * 105.0 / 121.0
                     * $exp((1.6008 + 8.0e-4 * warm - 1.0e-6 * warm * warm) * stretch
                          + (0.3062 + 1.0e-3 * warm + 2.0e-6 * warm * warm) * stretch * stretch)
                     * $exp((0.95 + 0.1 * kelvin_ratio) * kelvin_ratio);
        verify($abs(cold_iout[0] / expected - 1.0) < 1.0e-9,
               "code 0 at -40 C follows the temperature terms of p, q and m");
        trim = 5'd16;
        #1;
        verify($abs(cold_iout[0] / (2.0e-6 * $exp((0.95 + 0.1 * kelvin_ratio) * kelvin_ratio)) - 1.0)
               < 1.0e-9, "read code at -40 C follows the temperature law alone");
        trim = 5'd31;
        #1;

        // supply
        vdd = 1.98;
        #1;
        verify(iout[0] == at_top, "default model has no supply term");
        vdd = 1.8;

        // low range, a tenth of every sink and of TEST
        tmode     = 1'b1;
        low_law   = 1'b1;
        low_range = 1'b1;
        for (int code = 0; code < 32; code++) begin
            trim = code[4:0];
            #1;
            low_law &= sinks_equal() && $abs(iout[0] / (0.1 * full_range[code]) - 1.0) < 1.0e-12
                    && test == iout[0];
        end
        verify(low_law, "low_range high gives a tenth on every sink and on TEST at every code");

        // low range at -40 C: 0.1004 (1 + 3e-6 (-65) - 2e-8 (-65)^2)
        trim = 5'd16;
        #1;
        expected = 0.1004 * (1.0 + 3.0e-6 * warm - 2.0e-8 * warm * warm)
                 * 2.0e-6 * $exp((0.95 + 0.1 * kelvin_ratio) * kelvin_ratio);
        verify($abs(cold_iout[0] / expected - 1.0) < 1.0e-9 && cold_test == cold_iout[0],
               "low range at -40 C follows LOW_RATIO and its temperature terms");

        // unknown range
        low_range = 1'bx;
        #1;
        verify(all_unknown(), "unknown low_range shows as NaN on every output");
        low_range = 1'bz;
        #1;
        verify(all_unknown(), "floating low_range shows as NaN on every output");
        en = 1'b0;
        #1;
        verify(all_zero(), "en low gives zero with low_range unknown");
        en = 1'b1;

        // back to the 2.0 uA range, bit for bit
        low_range = 1'b0;
        same      = 1'b1;
        for (int code = 0; code < 32; code++) begin
            trim = code[4:0];
            #1;
            same &= sinks_equal() && iout[0] == full_range[code] && test == iout[0];
        end
        verify(same, "low_range low gives the 2.0 uA sinks exactly at every code");

        // test mode
        trim     = 5'd9;
        tmode    = 1'b0;
        #1;
        sink_off = iout[0];
        tmode    = 1'b1;
        #1;
        verify(test == iout[0] && test > 0.0, "tmode high steers one more copy to TEST");
        verify(sinks_equal() && iout[0] == sink_off, "sinks unchanged by tmode");
        tmode = 1'bx;
        #1;
        verify(unknown(test) && !unknown(iout[0]) && iout[0] == sink_off,
               "unknown tmode reaches TEST alone");
        tmode = 1'b1;

        // enable
        for (int code = 0; code < 32; code += 5) begin
            trim = code[4:0];
            en   = 1'b0;
            #1;
            verify(all_zero(), $sformatf("en low gives zero on every output at code %0d", code));
        end
        trim = 5'bxxxxx;
        tmode = 1'bx;
        #1;
        verify(all_zero(), "en low gives zero with the trim word and tmode unknown");
        en    = 1'bz;
        trim  = 5'd16;
        tmode = 1'b1;
        #1;
        verify(all_unknown(), "floating en shows as NaN on every output");
        en   = 1'b1;
        trim = 5'b10z10;
        #1;
        verify(all_unknown(), "one floating trim bit shows as NaN on every output");

        // verdict
        if (failures != 0)
            $fatal(1, "FAIL %0d of %0d model checks", failures, checks);
        $display("PASS all %0d model checks", checks);
        $finish;
    end

endmodule

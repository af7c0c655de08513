// ---------------------------------------------------------------------------
// tb_oliwid.sv   Self-checking testbench of the Oliwid model
// ---------------------------------------------------------------------------

module tb_oliwid;

    real        vdd;
    real        vss;
    logic       en;
    logic [4:0] trim;
    logic       tmode;
    real        iout [8];
    real        test;

    int failures;
    int checks;

    oliwid dut (
        .vdd(vdd), .vss(vss), .en(en), .tmode(tmode),
        .trim0(trim[0]), .trim1(trim[1]), .trim2(trim[2]), .trim3(trim[3]), .trim4(trim[4]),
        .iout0(iout[0]), .iout1(iout[1]), .iout2(iout[2]), .iout3(iout[3]),
        .iout4(iout[4]), .iout5(iout[5]), .iout6(iout[6]), .iout7(iout[7]),
        .test(test)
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
    bit  rising;
    bit  equal;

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
        verify(!any_unknown(), "no output stays unknown once en, trim and tmode are driven");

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
        end
        verify(rising, "sink current rises strictly from code 0 to 31");
        verify(equal, "eight sinks equal and TEST off at every code");

        trim = 5'd16;
        #1;
        verify(iout[0] == 2.0e-6, "2.0 uA at the read code with the default parameters");
        trim = 5'd31;
        #1;
        expected = 2.0e-6 * $pow(59820.2 / 50764.5, 1.52);
        verify($abs(iout[0] / expected - 1.0) < 1.0e-9, "code 31 follows [R(16)/R(31)]^p");

        // supply
        vdd = 1.98;
        #1;
        verify(iout[0] == expected, "default model has no supply term");
        vdd = 1.8;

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

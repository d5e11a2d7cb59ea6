// sikbias model testbench

module sikbias_model_tb;

    localparam int UNITS = 10;
    localparam real TOLERANCE = 1e-6;

    logic [4:0] trim;
    logic mode;
    real vdd;
    real temp_c;
    real unit_dev [0:UNITS-1];
    real replica_dev;
    real ref_dev;
    real sense_dev;
    real feed_dev;
    real offset_mv;
    real unit_ua [0:UNITS-1];
    int units_on;
    real unit_mean_ua;
    real isense_ua;
    real iref_ua;
    logic valid;

    int passed = 0;
    int failed = 0;

    sikbias_model dut (
        .trim(trim),
        .mode(mode),
        .vdd(vdd),
        .temp_c(temp_c),
        .unit_dev(unit_dev),
        .replica_dev(replica_dev),
        .ref_dev(ref_dev),
        .sense_dev(sense_dev),
        .feed_dev(feed_dev),
        .offset_mv(offset_mv),
        .unit_ua(unit_ua),
        .units_on(units_on),
        .unit_mean_ua(unit_mean_ua),
        .isense_ua(isense_ua),
        .iref_ua(iref_ua),
        .valid(valid)
    );

    // Count one check
    task automatic report(string name, bit ok, string detail);
        if (ok) begin
            passed++;
            $display("pass: %s", name);
        end else begin
            failed++;
            $display("FAIL: %s (%s)", name, detail);
        end
    endtask

    // Compare within the relative tolerance, NaN never matching
    function automatic bit near(real got, real expected);
        real error = got > expected ? got - expected : expected - got;
        real scale = expected < 0.0 ? -expected : expected;
        return error <= TOLERANCE * scale;
    endfunction

    task automatic check_near(string name, real got, real expected);
        report(name, near(got, expected), $sformatf("got %.10g, expected %.10g", got, expected));
    endtask

    // Apply the pins and let the model settle
    task automatic apply(logic [4:0] code, logic high, real celsius, real supply);
        trim = code;
        mode = high;
        temp_c = celsius;
        vdd = supply;
        #1;
    endtask

    task automatic clear_mismatch();
        foreach (unit_dev[unit])
            unit_dev[unit] = 0.0;
        replica_dev = 0.0;
        ref_dev = 0.0;
        sense_dev = 0.0;
        feed_dev = 0.0;
        offset_mv = 0.0;
        #1;
    endtask

    // Check every unit, one of them (odd) allowed its own value
    task automatic check_units(string name, real unit, int count, int odd, real odd_value);
        string detail = "";
        real expected;
        real mean = unit;

        for (int index = 0; index < UNITS; index++) begin
            expected = index >= count ? 0.0 : index == odd ? odd_value : unit;
            if (index >= count ? unit_ua[index] != 0.0 : !near(unit_ua[index], expected))
                detail = {detail, $sformatf("unit %0d got %.10g, expected %.10g; ", index, unit_ua[index], expected)};
        end
        report({name, ", every unit"}, detail == "", detail);

        if (odd >= 0 && odd < count)
            mean = unit + (odd_value - unit) / count;
        check_near({name, ", mean unit"}, unit_mean_ua, mean);
        report({name, ", units on and valid"}, units_on == count && valid === 1'b1,
               $sformatf("units_on %0d, valid %b, expected %0d and 1", units_on, valid, count));
    endtask

    task automatic check_point(string name, real iref, real isense, real unit, int count);
        check_near({name, ", IREF"}, iref_ua, iref);
        check_near({name, ", ISENSE"}, isense_ua, isense);
        check_units(name, unit, count, -1, 0.0);
    endtask

    // Expect valid low, no unit count and every current NaN
    task automatic check_invalid(string name);
        bit all_nan = iref_ua != iref_ua && isense_ua != isense_ua && unit_mean_ua != unit_mean_ua;
        foreach (unit_ua[unit])
            all_nan = all_nan && unit_ua[unit] != unit_ua[unit];
        report({name, " gives valid 0 and NaN currents"}, valid === 1'b0 && units_on == -1 && all_nan,
               $sformatf("valid %b, units_on %0d, IREF %g, ISENSE %g, unit 0 %g",
                         valid, units_on, iref_ua, isense_ua, unit_ua[0]));
    endtask

    task automatic run_known();
        real cold;
        real hot;
        real high_mode;

        // Known answers at 27 C
        apply(16, 1, 27.0, 3.3);
        check_point("code 16, 27 C, high mode", 10.0, 100.0, 1000.0, 10);
        apply(16, 0, 27.0, 3.3);
        check_point("code 16, 27 C, low mode", 10.0, 100.0, 1000.0, 2);
        apply(0, 1, 27.0, 3.3);
        check_point("code 0, 27 C, high mode", 7.5, 75.0, 750.0, 10);
        apply(0, 0, 27.0, 3.3);
        check_point("code 0, 27 C, low mode", 7.5, 75.0, 750.0, 2);
        apply(31, 1, 27.0, 3.3);
        check_point("code 31, 27 C, high mode", 12.34375, 123.4375, 1234.375, 10);
        apply(31, 0, 27.0, 3.3);
        check_point("code 31, 27 C, low mode", 12.34375, 123.4375, 1234.375, 2);

        // Known answers at the ends of the temperature range
        apply(16, 1, -40.0, 3.3);
        check_point("code 16, -40 C, high mode", 7.767782775, 77.67782775, 776.7782775, 10);
        apply(16, 0, -40.0, 3.3);
        check_point("code 16, -40 C, low mode", 7.767782775, 77.67782775, 776.7782775, 2);
        apply(16, 1, 85.0, 3.3);
        check_point("code 16, 85 C, high mode", 11.93236715, 119.3236715, 1193.236715, 10);
        apply(16, 0, 85.0, 3.3);
        check_point("code 16, 85 C, low mode", 11.93236715, 119.3236715, 1193.236715, 2);

        // PTAT slope
        apply(16, 1, -40.0, 3.3);
        cold = unit_ua[0];
        apply(16, 1, 85.0, 3.3);
        hot = unit_ua[0];
        check_near("unit at 85 C over unit at -40 C", hot / cold, 358.15 / 233.15);
        apply(31, 0, -40.0, 3.3);
        cold = isense_ua;
        apply(31, 0, 85.0, 3.3);
        hot = isense_ua;
        check_near("ISENSE at 85 C over ISENSE at -40 C", hot / cold, 358.15 / 233.15);

        // Mode against units 0 and 1
        apply(16, 1, 27.0, 3.3);
        high_mode = unit_ua[0];
        apply(16, 0, 27.0, 3.3);
        report("unit 0 is unchanged by MODE", unit_ua[0] == high_mode,
               $sformatf("%.10g in high mode, %.10g in low mode", high_mode, unit_ua[0]));
        begin
            bit off = 1;
            for (int unit = 2; unit < UNITS; unit++)
                off = off && unit_ua[unit] == 0.0;
            report("units 2 to 9 carry exactly 0 in low mode", off, "a unit that is off carries current");
        end
        report("2 units on in low mode", units_on == 2, $sformatf("units_on %0d", units_on));
        apply(16, 1, 27.0, 3.3);
        report("10 units on in high mode", units_on == 10, $sformatf("units_on %0d", units_on));

        // Unknown pins
        apply(5'b10x00, 1, 27.0, 3.3);
        check_invalid("X on TRIM2");
        apply(5'b10z00, 1, 27.0, 3.3);
        check_invalid("Z on TRIM2");
        apply(16, 1'bx, 27.0, 3.3);
        check_invalid("X on MODE");
        apply(16, 1'bz, 27.0, 3.3);
        check_invalid("Z on MODE");
        apply(16, 1, 27.0, $bitstoreal(64'h7ff8000000000000));
        check_invalid("NaN supply");
        apply(16, 1, $bitstoreal(64'h7ff8000000000000), 3.3);
        check_invalid("NaN temperature");
        apply(16, 1, 27.0, 3.3);
        check_point("code 16 after the unknown pins", 10.0, 100.0, 1000.0, 10);

        // Mismatch moves only its own outputs
        unit_dev[3] = 0.02;
        apply(16, 1, 27.0, 3.3);
        check_near("unit_dev[3] of 2%, IREF", iref_ua, 10.0);
        check_near("unit_dev[3] of 2%, ISENSE", isense_ua, 100.0);
        check_units("unit_dev[3] of 2%", 1000.0, 10, 3, 1020.0);
        apply(16, 0, 27.0, 3.3);
        check_units("unit_dev[3] of 2%, low mode", 1000.0, 2, 3, 1020.0);
        clear_mismatch();

        ref_dev = 0.01;
        apply(16, 1, 27.0, 3.3);
        check_point("ref_dev of 1%", 10.1, 101.0, 1010.0, 10);
        clear_mismatch();

        sense_dev = 0.05;
        apply(16, 1, 27.0, 3.3);
        check_point("sense_dev of 5%", 10.0, 105.0, 1000.0, 10);
        clear_mismatch();

        feed_dev = -0.02;
        apply(16, 1, 27.0, 3.3);
        check_point("feed_dev of -2%", 10.0, 100.0, 980.0, 10);
        clear_mismatch();

        replica_dev = 0.25;
        apply(16, 1, 27.0, 3.3);
        check_point("replica_dev of 25%", 10.0, 100.0, 800.0, 10);
        clear_mismatch();

        // 1.2 mV over 120 ohm takes 10 uA off the 2 mA feed
        offset_mv = 1.2;
        apply(16, 1, 27.0, 3.3);
        check_point("offset_mv of 1.2", 10.0, 100.0, 995.0, 10);
        clear_mismatch();
    endtask

    task automatic run_known_offset();
        // 2.4 mV over 120 ohm takes 20 uA off the feed, so each half carries 990 uA
        // and the slope scales the unit ratios by 0.999
        apply(16, 1, 27.0, 3.3);
        check_point("offset case, code 16, 27 C, high mode", 10.0, 100.0, 1008.7902, 10);
        apply(16, 0, 27.0, 3.3);
        check_point("offset case, code 16, 27 C, low mode", 10.0, 100.0, 969.2298, 2);

        // Drift of 1.055 at 77 C and supply term of 1.006 at 3.6 V
        apply(16, 1, 77.0, 3.6);
        check_point("offset case, code 16, 77 C, 3.6 V, high mode", 12.38129933, 123.8129933, 1281.270198, 10);
        apply(16, 0, 77.0, 3.6);
        check_point("offset case, code 16, 77 C, 3.6 V, low mode", 12.38129933, 123.8129933, 1231.024308, 2);

        // Add 1.2 mV to the characterised 2.4 mV
        offset_mv = 1.2;
        apply(16, 1, 27.0, 3.3);
        check_point("offset case, offset_mv of 1.2", 10.0, 100.0, 1003.19295, 10);
        clear_mismatch();
    endtask

    // Pick the answers by the corner that the parameter file names
    initial begin
        clear_mismatch();
        wait (dut.loaded);
        $display("sikbias_model_tb: answers for corner %s", dut.corner);
        if (dut.corner == "known")
            run_known();
        else if (dut.corner == "known_offset")
            run_known_offset();
        else
            $fatal(1, "sikbias_model_tb: no answers for corner '%s', use a parameter file with corner known or known_offset",
                   dut.corner);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed > 0)
            $fatal(1, "sikbias_model_tb: %0d checks failed", failed);
        $finish;
    end

endmodule

// Model over temperature at two codes

module sikbias_model_curves;
    logic [4:0] trim;
    logic mode;
    real vdd;
    real temp_c;
    real unit_dev [0:9];
    real unit_ua [0:9];
    real unit_mean_ua;
    real isense_ua;
    real iref_ua;
    int units_on;
    logic valid;
    int codes [0:1];
    int trimmed;

    sikbias_model dut (
        .trim(trim), .mode(mode), .vdd(vdd), .temp_c(temp_c),
        .unit_dev(unit_dev), .replica_dev(0.0), .ref_dev(0.0), .sense_dev(0.0), .feed_dev(0.0), .offset_mv(0.0),
        .unit_ua(unit_ua), .units_on(units_on), .unit_mean_ua(unit_mean_ua), .isense_ua(isense_ua),
        .iref_ua(iref_ua), .valid(valid)
    );

    initial begin
        // Take the supply and the trimmed code from the command line, code 16 being the untrimmed one
        if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "curves: no +vdd=");
        if (!$value$plusargs("code=%d", trimmed)) $fatal(1, "curves: no +code=");
        codes[0] = 16;
        codes[1] = trimmed;
        for (int unit = 0; unit < 10; unit++) unit_dev[unit] = 0.0;

        // Step the temperature at each code and mode
        for (int index = 0; index < 2; index++) begin
            for (int level = 1; level >= 0; level--) begin
                for (int temp = -40; temp <= 85; temp += 5) begin
                    trim = codes[index];
                    mode = level;
                    temp_c = temp;
                    #1;
                    if (!valid) $fatal(1, "curves: the model flagged code %0d", codes[index]);
                    if (level) $display("curve high %0d %0d %.6f", codes[index], temp, unit_mean_ua);
                    else $display("curve low %0d %0d %.6f", codes[index], temp, unit_mean_ua);
                end
            end
        end
        $finish;
    end
endmodule

// Model sweep over every code and both modes

module sikbias_model_sweep;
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

    sikbias_model dut (
        .trim(trim), .mode(mode), .vdd(vdd), .temp_c(temp_c),
        .unit_dev(unit_dev), .replica_dev(0.0), .ref_dev(0.0), .sense_dev(0.0), .feed_dev(0.0), .offset_mv(0.0),
        .unit_ua(unit_ua), .units_on(units_on), .unit_mean_ua(unit_mean_ua), .isense_ua(isense_ua),
        .iref_ua(iref_ua), .valid(valid)
    );

    initial begin
        // Take the conditions from the command line
        if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "sweep: no +vdd=");
        if (!$value$plusargs("temp=%f", temp_c)) $fatal(1, "sweep: no +temp=");
        for (int unit = 0; unit < 10; unit++) unit_dev[unit] = 0.0;

        // Step every code in each mode
        for (int level = 1; level >= 0; level--) begin
            for (int code = 0; code < 32; code++) begin
                mode = level;
                trim = code;
                #1;
                if (!valid) $fatal(1, "sweep: the model flagged code %0d, mode %0d", code, level);
                $write("model %s %0d", level ? "high" : "low", code);
                for (int unit = 0; unit < 10; unit++) $write(" %.6f", unit_ua[unit]);
                $write(" %.6f\n", isense_ua);
            end
        end
        $finish;
    end
endmodule

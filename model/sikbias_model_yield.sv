// Model over drawn parts

module sikbias_model_yield;
    logic [4:0] trim;
    logic mode;
    real vdd;
    real temp_c;
    real unit_dev [0:9];
    real replica_dev;
    real ref_dev;
    real sense_dev;
    real feed_dev;
    real offset_mv;
    real unit_ua [0:9];
    real unit_mean_ua;
    real isense_ua;
    real iref_ua;
    int units_on;
    logic valid;

    real temps [0:2] = '{-40.0, 27.0, 85.0};
    string parts;
    int file;
    int part;
    int count;

    sikbias_model dut (
        .trim(trim), .mode(mode), .vdd(vdd), .temp_c(temp_c),
        .unit_dev(unit_dev), .replica_dev(replica_dev), .ref_dev(ref_dev), .sense_dev(sense_dev),
        .feed_dev(feed_dev), .offset_mv(offset_mv),
        .unit_ua(unit_ua), .units_on(units_on), .unit_mean_ua(unit_mean_ua), .isense_ua(isense_ua),
        .iref_ua(iref_ua), .valid(valid)
    );

    // Print one quantity over every code at the present conditions
    task automatic overCodes(input string label, input bit sense);
        $write("part %0d %s", part, label);
        for (int code = 0; code < 32; code++) begin
            trim = code;
            #1;
            if (!valid) $fatal(1, "yield: the model flagged part %0d at code %0d", part, code);
            $write(" %.6f", sense ? isense_ua : unit_mean_ua);
        end
        $write("\n");
    endtask

    initial begin
        if (!$value$plusargs("parts=%s", parts)) $fatal(1, "yield: no +parts=");
        file = $fopen(parts, "r");
        if (file == 0) $fatal(1, "yield: cannot open %s", parts);

        // Read one part a line: deviations of the reference, the two copies, the replica, the offset and each unit
        while (!$feof(file)) begin
            count = $fscanf(file, "%d %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f\n", part,
                ref_dev, sense_dev, feed_dev, replica_dev, offset_mv,
                unit_dev[0], unit_dev[1], unit_dev[2], unit_dev[3], unit_dev[4],
                unit_dev[5], unit_dev[6], unit_dev[7], unit_dev[8], unit_dev[9]);
            if (count <= 0) break;
            if (count != 16) $fatal(1, "yield: part line after part %0d holds %0d fields, not 16", part, count);

            // Sense current as the tester reads it, 27 C and 3.3 V
            vdd = 3.3;
            temp_c = 27.0;
            mode = 1'b1;
            overCodes("isense", 1'b1);

            // Mean of the units that are on, each mode and temperature
            for (int level = 1; level >= 0; level--) begin
                for (int index = 0; index < 3; index++) begin
                    mode = level;
                    temp_c = temps[index];
                    if (level) overCodes($sformatf("unit high %0d", $rtoi(temps[index])), 1'b0);
                    else overCodes($sformatf("unit low %0d", $rtoi(temps[index])), 1'b0);
                end
            end
        end
        $fclose(file);
        $finish;
    end
endmodule

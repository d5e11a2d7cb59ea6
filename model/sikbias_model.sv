// sikbias real-number model

module sikbias_model #(
    parameter string PARAMS = ""
) (
    input  logic [4:0] trim,
    input  logic       mode,
    input  real        vdd,
    input  real        temp_c,
    input  real        unit_dev [0:9],
    input  real        replica_dev,
    input  real        ref_dev,
    input  real        sense_dev,
    input  real        feed_dev,
    input  real        offset_mv,
    output real        unit_ua [0:9],
    output int         units_on,
    output real        unit_mean_ua,
    output real        isense_ua,
    output real        iref_ua,
    output logic       valid
);

    localparam int UNITS = 10;
    localparam int LOW_MODE_UNITS = 2;
    localparam int CODES = 32;
    localparam real KELVIN = 273.15;

    string corner;
    real char_temp_c;
    real char_vdd;
    real iref_table [0:CODES-1];
    real iref_a1;
    real iref_a2;
    real iref_vdd_per_v;
    real sense_ratio;
    real feed_ratio;
    real servo_offset_mv;
    real r_x_ohm;
    real replica_units;
    real replica_char_ua;
    real unit_ratio_high;
    real unit_ratio_low;
    real unit_ratio_slope;
    bit loaded = 0;

    // Lines of the parameter file
    string path;
    string file_keys [$];
    string file_values [$];
    int file_lines [$];
    bit file_used [$];
    string missing;

    // Accept a plain decimal number with an optional exponent
    function automatic bit is_number(string text);
        int position = 0;
        int digits = 0;
        if (position < text.len() && (text[position] == "+" || text[position] == "-"))
            position++;
        while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
            position++;
            digits++;
        end
        if (position < text.len() && text[position] == ".") begin
            position++;
            while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
                position++;
                digits++;
            end
        end
        if (digits == 0)
            return 0;
        if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            position++;
            digits = 0;
            if (position < text.len() && (text[position] == "+" || text[position] == "-"))
                position++;
            while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
                position++;
                digits++;
            end
            if (digits == 0)
                return 0;
        end
        return position == text.len();
    endfunction

    // Read every key and value, stopping on a malformed line
    task automatic read_file();
        int channel;
        int line_number = 0;
        int fields;
        int comment;
        string line;
        string key;
        string value;
        string extra;

        channel = $fopen(path, "r");
        if (channel == 0)
            $fatal(1, "sikbias_model: cannot open parameter file '%s'", path);

        while ($fgets(line, channel)) begin
            line_number++;

            // Drop the comment
            comment = line.len();
            for (int position = line.len() - 1; position >= 0; position--)
                if (line[position] == "#")
                    comment = position;
            line = line.substr(0, comment - 1);

            // Skip a blank line, then take exactly one key and one value
            fields = $sscanf(line, "%s %s %s", key, value, extra);
            if (fields == 1)
                $fatal(1, "sikbias_model: %s line %0d: key %s has no value", path, line_number, key);
            if (fields > 2)
                $fatal(1, "sikbias_model: %s line %0d: key %s has more than one value", path, line_number, key);
            if (fields == 2) begin
                foreach (file_keys[index])
                    if (file_keys[index] == key)
                        $fatal(1, "sikbias_model: %s line %0d: key %s repeats line %0d",
                               path, line_number, key, file_lines[index]);
                file_keys.push_back(key);
                file_values.push_back(value);
                file_lines.push_back(line_number);
                file_used.push_back(0);
            end
        end
        $fclose(channel);
    endtask

    // Fetch one number and mark its key as used
    function automatic real number(string key);
        foreach (file_keys[index])
            if (file_keys[index] == key) begin
                file_used[index] = 1;
                if (!is_number(file_values[index]))
                    $fatal(1, "sikbias_model: %s line %0d: value of %s is not a number: '%s'",
                           path, file_lines[index], key, file_values[index]);
                return file_values[index].atoreal();
            end
        missing = {missing, " ", key};
        return 0.0;
    endfunction

    // Fetch the corner name
    function automatic string word(string key);
        foreach (file_keys[index])
            if (file_keys[index] == key) begin
                file_used[index] = 1;
                return file_values[index];
            end
        missing = {missing, " ", key};
        return "";
    endfunction

    // Load the parameters
    initial begin
        if (!$value$plusargs("params=%s", path))
            path = PARAMS;
        if (path == "")
            $fatal(1, "sikbias_model: no parameter file, give +params=FILE");
        read_file();

        missing = "";
        corner = word("corner");
        char_temp_c = number("char_temp_c");
        char_vdd = number("char_vdd");
        for (int code = 0; code < CODES; code++)
            iref_table[code] = number($sformatf("iref_ua_%02d", code));
        iref_a1 = number("iref_a1");
        iref_a2 = number("iref_a2");
        iref_vdd_per_v = number("iref_vdd_per_v");
        sense_ratio = number("sense_ratio");
        feed_ratio = number("feed_ratio");
        servo_offset_mv = number("servo_offset_mv");
        r_x_ohm = number("r_x_ohm");
        replica_units = number("replica_units");
        replica_char_ua = number("replica_char_ua");
        unit_ratio_high = number("unit_ratio_high");
        unit_ratio_low = number("unit_ratio_low");
        unit_ratio_slope = number("unit_ratio_slope");

        // Report a misspelt key ahead of the keys it leaves missing
        foreach (file_keys[index])
            if (!file_used[index])
                $fatal(1, "sikbias_model: %s line %0d: unknown key %s", path, file_lines[index], file_keys[index]);
        if (missing != "")
            $fatal(1, "sikbias_model: %s: missing key%s", path, missing);

        // Refuse values that would divide by zero
        if (r_x_ohm <= 0.0 || replica_units <= 0.0 || replica_char_ua <= 0.0)
            $fatal(1, "sikbias_model: %s: r_x_ohm, replica_units and replica_char_ua must be positive", path);

        $display("sikbias_model: %s, corner %s", path, corner);
        loaded = 1;
    end

    // Currents
    always @* begin
        real kelvin;
        real char_kelvin;
        real delta;
        real iref;
        real isense;
        real ifeed;
        real ireplica;
        real share;
        real ratio;
        real sum;
        int count;
        bit known;

        // Treat an unknown pin or a NaN as invalid
        known = loaded && !$isunknown(trim) && !$isunknown(mode);
        known = known && vdd == vdd && temp_c == temp_c;
        known = known && replica_dev == replica_dev && ref_dev == ref_dev && sense_dev == sense_dev;
        known = known && feed_dev == feed_dev && offset_mv == offset_mv;
        for (int unit = 0; unit < UNITS; unit++)
            known = known && unit_dev[unit] == unit_dev[unit];

        if (!known) begin
            valid = 0;
            units_on = -1;
            iref_ua = $bitstoreal(64'h7ff8000000000000);
            isense_ua = iref_ua;
            unit_mean_ua = iref_ua;
            for (int unit = 0; unit < UNITS; unit++)
                unit_ua[unit] = iref_ua;
        end else begin
            kelvin = temp_c + KELVIN;
            char_kelvin = char_temp_c + KELVIN;
            delta = kelvin - char_kelvin;

            // Reference with its trim ladder
            iref = iref_table[trim] * (1.0 + ref_dev) * (kelvin / char_kelvin)
                   * (1.0 + iref_a1 * delta + iref_a2 * delta * delta)
                   * (1.0 + iref_vdd_per_v * (vdd - char_vdd));

            // Mirror ratios
            isense = sense_ratio * (1.0 + sense_dev) * iref;
            ifeed = feed_ratio * (1.0 + feed_dev) * iref;

            // Servo offset across R_X, in uA
            ireplica = ifeed - (servo_offset_mv + offset_mv) * 1e-3 / r_x_ohm * 1e6;

            // Replica share and unit ratio
            share = ireplica / replica_units / (1.0 + replica_dev);
            ratio = (mode ? unit_ratio_high : unit_ratio_low)
                    * (1.0 + unit_ratio_slope * (share / replica_char_ua - 1.0));

            // Units with their ballast
            count = mode ? UNITS : LOW_MODE_UNITS;
            sum = 0.0;
            for (int unit = 0; unit < UNITS; unit++) begin
                unit_ua[unit] = unit < count ? share * ratio * (1.0 + unit_dev[unit]) : 0.0;
                sum += unit_ua[unit];
            end

            iref_ua = iref;
            isense_ua = isense;
            unit_mean_ua = sum / count;
            units_on = count;
            valid = 1;
        end
    end

endmodule

// Model parameters

`timescale 1ns / 1ps

package slaqo_params;

    localparam int BITS = 10;
    localparam int TRIM_WORDS = 32;
    localparam longint MAX_SEED = 64'd2147483647;

    // $dist_normal returns integers, so noise is drawn in millionths of a sigma
    localparam int NORMAL_SCALE = 1000000;

    real vref;
    real dac_weight [BITS];
    real trim_offset [TRIM_WORDS];
    real comparator_noise;
    real sampling_noise;
    real decision_memory;
    real range_offset;
    real range_noise;
    real track_tau;
    int  seed;

    // noise generator states, seeded from seed
    int  comparator_state;
    int  sampling_state;
    int  range_state;

    bit  loaded = 1'b0;

    // number syntax, the same as the Python reader
    function automatic bit is_digit(input byte character);
        return character >= "0" && character <= "9";
    endfunction

    function automatic bit is_integer(input string text);
        int first;
        first = (text.len() > 0 && (text[0] == "+" || text[0] == "-")) ? 1 : 0;
        if (text.len() == first || text.len() > first + 12) return 1'b0;
        for (int i = first; i < text.len(); i++)
            if (!is_digit(text[i])) return 1'b0;
        return 1'b1;
    endfunction

    function automatic longint integer_value(input string text);
        longint value;
        int first;
        value = 0;
        first = (text[0] == "+" || text[0] == "-") ? 1 : 0;
        for (int i = first; i < text.len(); i++)
            value = 10 * value + (text[i] - "0");
        return text[0] == "-" ? -value : value;
    endfunction

    function automatic bit is_number(input string text);
        int i;
        int digits;
        int exponent_digits;
        i = 0;
        digits = 0;
        exponent_digits = 0;
        if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
        while (i < text.len() && is_digit(text[i])) begin
            i++;
            digits++;
        end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && is_digit(text[i])) begin
                i++;
                digits++;
            end
        end
        if (digits == 0) return 1'b0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
            while (i < text.len() && is_digit(text[i])) begin
                i++;
                exponent_digits++;
            end
            if (exponent_digits == 0) return 1'b0;
        end
        return i == text.len();
    endfunction

    // Check is_number first. A value that overflows to infinity is returned
    // as such, and the caller rejects it through is_finite.
    function automatic real number_value(input string text);
        real value;
        void'($sscanf(text, "%g", value));
        return value;
    endfunction

    function automatic bit is_finite(input real value);
        return value - value == 0.0;
    endfunction

    function automatic string strip_comment(input string line);
        for (int i = 0; i < line.len(); i++)
            if (line[i] == "#") return line.substr(0, i - 1);
        return line;
    endfunction

    // entries read so far
    bit seen_vref, seen_comparator_noise, seen_sampling_noise, seen_decision_memory, seen_range_offset;
    bit seen_range_noise, seen_track_tau, seen_seed;
    bit seen_weight [BITS];
    bit seen_offset [TRIM_WORDS];

    function automatic string read_indexed(input string name, input string index_text,
                                           input string value_text);
        longint index;
        real    value;
        if (!is_integer(index_text)) return {"index '", index_text, "' is not an integer"};
        index = integer_value(index_text);
        if (!is_number(value_text)) return {"value '", value_text, "' is not a number"};
        value = number_value(value_text);
        if (!is_finite(value)) return {"value '", value_text, "' is not finite"};
        if (name == "dac_weight") begin
            if (index < 0 || index >= BITS) return {"bit ", index_text, " is outside 0..9"};
            if (seen_weight[index]) return {"dac_weight ", index_text, " is repeated"};
            if (value <= 0.0) return "dac_weight must be positive";
            seen_weight[index] = 1'b1;
            dac_weight[index] = value;
        end else begin
            if (index < 0 || index >= TRIM_WORDS) return {"trim word ", index_text, " is outside 0..31"};
            if (seen_offset[index]) return {"trim_offset ", index_text, " is repeated"};
            seen_offset[index] = 1'b1;
            trim_offset[index] = value;
        end
        return "";
    endfunction

    function automatic string read_single(input string name, input string text);
        real value;
        if (name == "seed") begin
            if (seen_seed) return "seed is repeated";
            if (!is_integer(text) || integer_value(text) < 0 || integer_value(text) > MAX_SEED)
                return {"seed '", text, "' is not an integer in 0..2147483647"};
            seen_seed = 1'b1;
            seed = int'(integer_value(text));
            return "";
        end
        if (name != "vref" && name != "comparator_noise" && name != "sampling_noise" && name != "decision_memory"
                && name != "range_offset" && name != "range_noise" && name != "track_tau")
            return {"unknown parameter '", name, "'"};
        if (!is_number(text)) return {"value '", text, "' is not a number"};
        value = number_value(text);
        if (!is_finite(value)) return {"value '", text, "' is not finite"};
        if (name == "vref") begin
            if (seen_vref) return "vref is repeated";
            if (value <= 0.0) return "vref must be positive";
            seen_vref = 1'b1;
            vref = value;
        end else if (name == "comparator_noise") begin
            if (seen_comparator_noise) return "comparator_noise is repeated";
            if (value < 0.0) return "comparator_noise is negative";
            seen_comparator_noise = 1'b1;
            comparator_noise = value;
        end else if (name == "sampling_noise") begin
            if (seen_sampling_noise) return "sampling_noise is repeated";
            if (value < 0.0) return "sampling_noise is negative";
            seen_sampling_noise = 1'b1;
            sampling_noise = value;
        end else if (name == "decision_memory") begin
            if (seen_decision_memory) return "decision_memory is repeated";
            seen_decision_memory = 1'b1;
            decision_memory = value;
        end else if (name == "range_offset") begin
            if (seen_range_offset) return "range_offset is repeated";
            seen_range_offset = 1'b1;
            range_offset = value;
        end else if (name == "range_noise") begin
            if (seen_range_noise) return "range_noise is repeated";
            if (value < 0.0) return "range_noise is negative";
            seen_range_noise = 1'b1;
            range_noise = value;
        end else begin
            if (seen_track_tau) return "track_tau is repeated";
            if (value < 0.0) return "track_tau is negative";
            seen_track_tau = 1'b1;
            track_tau = value;
        end
        return "";
    endfunction

    function automatic string read_line(input string line);
        string name, first, second, extra;
        int    fields;
        fields = $sscanf(strip_comment(line), "%s %s %s %s", name, first, second, extra);
        if (fields <= 0) return "";
        if (name == "dac_weight" || name == "trim_offset") begin
            if (fields != 3) return {"expected '", name, " INDEX VOLTS'"};
            return read_indexed(name, first, second);
        end
        if (fields != 2) return {"expected '", name, " VALUE'"};
        return read_single(name, first);
    endfunction

    function automatic string missing_entry();
        if (!seen_vref) return "vref is missing";
        foreach (seen_weight[k])
            if (!seen_weight[k]) return $sformatf("dac_weight %0d is missing", k);
        foreach (seen_offset[k])
            if (!seen_offset[k]) return $sformatf("trim_offset %0d is missing", k);
        if (!seen_comparator_noise) return "comparator_noise is missing";
        if (!seen_sampling_noise) return "sampling_noise is missing";
        if (!seen_decision_memory) return "decision_memory is missing";
        if (!seen_range_offset) return "range_offset is missing";
        if (!seen_range_noise) return "range_noise is missing";
        if (!seen_track_tau) return "track_tau is missing";
        if (!seen_seed) return "seed is missing";
        return "";
    endfunction

    // read a parameter file; return "" or the first error
    function automatic string load(input string path);
        int    file;
        int    number;
        string line;
        string message;

        seen_vref = 1'b0;
        seen_comparator_noise = 1'b0;
        seen_sampling_noise = 1'b0;
        seen_decision_memory = 1'b0;
        seen_range_offset = 1'b0;
        seen_range_noise = 1'b0;
        seen_track_tau = 1'b0;
        seen_seed = 1'b0;
        foreach (seen_weight[k]) seen_weight[k] = 1'b0;
        foreach (seen_offset[k]) seen_offset[k] = 1'b0;

        file = $fopen(path, "r");
        if (file == 0) return {"cannot open ", path};
        number = 0;
        message = "";
        while (message == "" && $fgets(line, file)) begin
            number++;
            message = read_line(line);
        end
        $fclose(file);
        if (message != "") return $sformatf("%s line %0d: %s", path, number, message);

        message = missing_entry();
        if (message != "") return {path, ": ", message};

        // seed the three noise streams apart
        comparator_state = seed;
        sampling_state = seed ^ 32'h5bd1_e995;
        range_state = seed ^ 32'h2545_f491;
        loaded = 1'b1;
        return "";
    endfunction

endpackage

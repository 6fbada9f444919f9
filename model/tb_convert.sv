// Batch conversion driver

`timescale 1ns / 1ps

module tb_convert;

    import slaqo_params::is_number, slaqo_params::number_value, slaqo_params::is_finite;
    import slaqo_params::is_integer, slaqo_params::integer_value, slaqo_params::strip_comment;

    localparam real PERIOD = 62.5;
    localparam int  FRAME_CYCLES = 16;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [4:0]  trim = 5'd16;
    real         vin_hg = 0.0;
    real         vin_lg = 0.0;
    real         vthresh = 0.0;
    real         vref = 0.0;
    logic [10:0] dout;
    logic        valid;

    slaqo_model model (.*);

    always #(PERIOD / 2) clk = ~clk;

    real   frame_hg [$];
    real   frame_lg [$];
    real   frame_vthresh [$];
    int    frame_trim [$];
    int    applied = 0;
    int    words = 0;
    int    out_file;
    string out_path;

    // read one frame a line: vin_hg vin_lg vthresh trim
    task automatic read_frames(input string path);
        int    file;
        int    number;
        int    fields;
        string line;
        string hg, lg, threshold, word, extra;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "tb_convert: cannot open frames file %s", path);
        number = 0;
        while ($fgets(line, file)) begin
            number++;
            fields = $sscanf(strip_comment(line), "%s %s %s %s %s", hg, lg, threshold, word, extra);
            if (fields <= 0) continue;
            if (fields != 4 || !is_number(hg) || !is_number(lg) || !is_number(threshold)
                    || !is_integer(word))
                $fatal(1, "tb_convert: %s line %0d: expected 'vin_hg vin_lg vthresh trim'", path, number);
            if (!is_finite(number_value(hg)) || !is_finite(number_value(lg))
                    || !is_finite(number_value(threshold)))
                $fatal(1, "tb_convert: %s line %0d: level not finite", path, number);
            if (integer_value(word) < 0 || integer_value(word) > 31)
                $fatal(1, "tb_convert: %s line %0d: trim word %s outside 0..31", path, number, word);
            frame_hg.push_back(number_value(hg));
            frame_lg.push_back(number_value(lg));
            frame_vthresh.push_back(number_value(threshold));
            frame_trim.push_back(int'(integer_value(word)));
        end
        $fclose(file);
        if (frame_hg.size() == 0) $fatal(1, "tb_convert: %s holds no frames", path);
    endtask

    task automatic apply_next_frame();
        if (applied < frame_hg.size()) begin
            vin_hg  = frame_hg[applied];
            vin_lg  = frame_lg[applied];
            vthresh = frame_vthresh[applied];
            trim    = frame_trim[applied];
            applied++;
        end
    endtask

    initial begin
        string frames_path;
        if (!$value$plusargs("frames=%s", frames_path)) $fatal(1, "tb_convert: give +frames=FILE");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "tb_convert: give +out=FILE");
        read_frames(frames_path);
        out_file = $fopen(out_path, "w");
        if (out_file == 0) $fatal(1, "tb_convert: cannot write %s", out_path);

        // drive vref at the parameter file's value
        wait (slaqo_params::loaded);
        vref = slaqo_params::vref;
        apply_next_frame();

        // release reset between edges, then hold start
        repeat (2) @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
        @(posedge clk);
        #(PERIOD / 4) start = 1'b1;
    end

    // change the inputs once the top plate is back at vcm
    always @(posedge model.sar.ts) apply_next_frame();

    // read each word in the middle of its strobe
    bit strobe_before = 1'b0;

    always @(negedge clk) begin
        if (valid === 1'b1 && strobe_before)
            $error("tb_convert: valid high for more than one cycle at %0t", $realtime);
        strobe_before = valid === 1'b1;
        if (valid === 1'b1) begin
            $fdisplay(out_file, "%b", dout);
            words++;
            if (words == frame_hg.size()) begin
                $fclose(out_file);
                $display("tb_convert: %0d frames, %0d words", frame_hg.size(), words);
                $finish;
            end
        end else if (valid !== 1'b0 && rst_n === 1'b1) begin
            $error("tb_convert: valid is %b at %0t", valid, $realtime);
        end
    end

    // stop a run that has lost its strobes
    initial begin
        wait (frame_hg.size() > 0);
        repeat ((frame_hg.size() + 4) * FRAME_CYCLES) @(posedge clk);
        $error("tb_convert: %0d words after %0d frames' time", words, frame_hg.size() + 4);
        $fclose(out_file);
        $finish;
    end

endmodule

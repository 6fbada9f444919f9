// Logic bench around the model

`timescale 1ns / 1ps

module tb_logic;

    localparam real PERIOD = 62.5;
    localparam int  FRAME_CYCLES = 16;
    localparam real TOLERANCE = 0.01;
    localparam int  MAX_CYCLES = 3000;
    localparam real VDDA = 1.2;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start = 1'b0;
    logic [4:0]  trim = 5'd16;
    real         vin_hg = 0.0;
    real         vin_lg = 0.0;
    real         vthresh = 0.6;
    real         vref = 0.0;
    logic [10:0] dout;
    logic        valid;

    slaqo_model model (.*);

    always #(PERIOD / 2) clk = ~clk;

    int checks = 0;
    int failures = 0;

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0.1f ns: %s", $realtime, message);
        end
    endtask

    function automatic bit near(input realtime a, input realtime b);
        return a - b < TOLERANCE && b - a < TOLERANCE;
    endfunction

    real lsb;

    function automatic int ideal_code(input real level);
        real scaled;
        scaled = level / lsb;
        if (scaled < 0.0) return 0;
        if (scaled >= 1023.0) return 1023;
        return int'($floor(scaled));
    endfunction

    // level at the middle of a code
    function automatic real mid(input real code);
        return (code + 0.5) * lsb;
    endfunction

    // expected word of each frame, taken when it begins
    logic [10:0] expected [$];
    realtime     began [$];
    bit          path_lg;
    real         level;

    always @(posedge model.sar.rng_clk) begin
        path_lg = vin_hg > vthresh + slaqo_params::range_offset;
        level = (path_lg ? vin_lg : vin_hg) + slaqo_params::trim_offset[trim];
        expected.push_back({path_lg, 10'(ideal_code(level))});
        began.push_back($realtime);
    end

    // check each word in the middle of its strobe
    bit          checking = 1'b0;
    bit          dout_moved = 1'b0;
    bit          stray_move = 1'b0;
    bit          strobe_before = 1'b0;
    int          strobes = 0;
    int          codes [$];
    logic [10:0] want;
    realtime     frame_began;
    realtime     in_flight_began;

    always @(dout) if (checking) dout_moved = 1'b1;

    always @(negedge clk) begin
        if (checking) begin
            if (strobe_before)
                check(valid === 1'b0, "valid high for more than one cycle");
            if (valid === 1'b1) begin
                strobes++;
                check(!stray_move, "dout changed between strobes");
                stray_move = 1'b0;
                if (expected.size() == 0) begin
                    check(1'b0, "valid strobe with no frame in flight");
                end else begin
                    want = expected.pop_front();
                    frame_began = began.pop_front();
                    check(dout === want, $sformatf("dout %b_%0d, expected %b_%0d",
                                                   dout[10], dout[9:0], want[10], want[9:0]));
                    check(near($realtime - frame_began, (FRAME_CYCLES + 0.5) * PERIOD),
                          $sformatf("strobe %0.1f ns after its frame began",
                                    $realtime - frame_began - PERIOD / 2));
                    codes.push_back(dout[9:0]);
                end
            end else if (valid !== 1'b0) begin
                check(1'b0, $sformatf("valid is %b", valid));
            end else if (dout_moved) begin
                stray_move = 1'b1;
            end
            strobe_before = valid === 1'b1;
        end
        dout_moved = 1'b0;
    end

    // stimulus, converted back to back
    real stimulus_hg [$];
    real stimulus_lg [$];
    real stimulus_vthresh [$];
    int  stimulus_trim [$];

    task automatic add_frame(input real hg, input real lg, input real threshold, input int word);
        stimulus_hg.push_back(hg);
        stimulus_lg.push_back(lg);
        stimulus_vthresh.push_back(threshold);
        stimulus_trim.push_back(word);
    endtask

    task automatic apply_frame(input int index);
        vin_hg  = stimulus_hg[index];
        vin_lg  = stimulus_lg[index];
        vthresh = stimulus_vthresh[index];
        trim    = stimulus_trim[index];
    endtask

    // The inputs change only when the top plate closes at 15.5, after the
    // last latch edge and before the next range decision.
    task automatic convert_frames();
        int      count;
        int      first_strobe;
        realtime previous;
        count = stimulus_hg.size();
        first_strobe = strobes;
        codes.delete();
        apply_frame(0);
        @(negedge clk) start = 1'b1;
        for (int i = 0; i < count; i++) begin
            @(posedge model.sar.rng_clk);
            if (i > 0)
                check(near($realtime - previous, FRAME_CYCLES * PERIOD),
                      $sformatf("frame %0d began %0.1f ns after the one before", i, $realtime - previous));
            previous = $realtime;
            if (i == count - 1) begin
                @(negedge clk) start = 1'b0;
            end else begin
                @(posedge model.sar.ts);
                apply_frame(i + 1);
            end
        end
        repeat (FRAME_CYCLES + 2) @(posedge clk);
        check(strobes - first_strobe == count && expected.size() == 0,
              $sformatf("%0d strobes for %0d frames", strobes - first_strobe, count));
        check(model.sar.ts === 1'b1 && model.sar.rng_clk === 1'b0 && model.sar.trk === 1'b0,
              "not idle after the last frame");
        stimulus_hg.delete();
        stimulus_lg.delete();
        stimulus_vthresh.delete();
        stimulus_trim.delete();
    endtask

    task automatic check_reset_values(input string when);
        check(model.sar.rng_clk === 1'b0, {"rng_clk not low ", when});
        check(model.sar.latch === 1'b0, {"latch not low ", when});
        check(model.sar.sel_hg === 1'b0 && model.sar.sel_lg === 1'b0, {"a path selected ", when});
        check(model.sar.trk === 1'b0, {"trk not low ", when});
        check(model.sar.ts === 1'b1, {"ts not high ", when});
        check(model.sar.dac === 10'd0, {"dac not zero ", when});
        check(dout === 11'd0, {"dout not zero ", when});
        check(valid === 1'b0, {"valid not low ", when});
    endtask

    // the exact checks need ideal parameters
    task automatic check_params();
        real offset_lsb;
        for (int k = 0; k < 10; k++)
            check(slaqo_params::dac_weight[k] == slaqo_params::vref * (2.0 ** k) / 1024.0,
                  $sformatf("dac_weight %0d is not ideal", k));
        for (int word = 0; word < 32; word++) begin
            offset_lsb = slaqo_params::trim_offset[word] / lsb;
            check(offset_lsb - $floor(offset_lsb + 0.5) < 1.0e-9 && $floor(offset_lsb + 0.5) - offset_lsb < 1.0e-9,
                  $sformatf("trim_offset %0d is not a whole number of LSB", word));
        end
        check(slaqo_params::comparator_noise == 0.0 && slaqo_params::range_noise == 0.0,
              "noise is not zero");
        check(slaqo_params::range_offset == 0.0 && slaqo_params::track_tau == 0.0,
              "range offset or tracking time constant is not zero");
    endtask

    // convert one input at several trim words
    // The word list is a module queue because this Icarus crashes on a
    // queue declared in an automatic task.
    int words [$];

    task automatic convert_trim_steps();
        int step;
        words = stimulus_trim;
        convert_frames();
        check(codes.size() == words.size(), $sformatf("%0d codes for %0d trim words", codes.size(), words.size()));
        for (int i = 1; i < codes.size() && i < words.size(); i++) begin
            step = $rtoi($floor((slaqo_params::trim_offset[words[i]] - slaqo_params::trim_offset[words[i - 1]])
                                / lsb + 0.5));
            check(codes[i] - codes[i - 1] == step,
                  $sformatf("trim %0d to %0d moved the code from %0d to %0d, not by %0d", words[i - 1], words[i],
                            codes[i - 1], codes[i], step));
        end
    endtask

    initial begin
        wait (slaqo_params::loaded);
        vref = slaqo_params::vref;
        lsb = vref / 1024.0;
        $display("tb_logic: parameters");
        check_params();

        // assert reset from an unknown level, as at power-up
        $display("tb_logic: reset at power-up");
        #1 rst_n = 1'b0;
        #10 check_reset_values("at power-up");
        repeat (2) @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
        repeat (2) @(posedge clk);
        checking = 1'b1;

        // both paths around three thresholds
        $display("tb_logic: codes on both paths, back to back");
        add_frame(mid(0),     mid(700), 0.6,  16);
        add_frame(mid(767),   mid(100), 0.6,  16);
        add_frame(mid(768),   mid(100), 0.6,  16);
        add_frame(VDDA,       mid(1023), 0.6, 16);
        add_frame(mid(255),   0.7,      0.6,  16);
        add_frame(mid(256),   0.7,      0.6,  16);
        add_frame(VDDA,       0.9,      0.6,  16);
        add_frame(-0.05,      mid(500), 0.6,  16);
        add_frame(VDDA,       -0.05,    0.6,  16);
        add_frame(mid(511),   mid(3),   0.6,  16);
        add_frame(mid(512),   mid(3),   0.6,  16);
        add_frame(VDDA,       mid(511), 0.6,  16);
        add_frame(VDDA,       mid(512), 0.6,  16);
        add_frame(mid(341),   mid(682), 0.6,  16);
        add_frame(0.7,        mid(682), 0.6,  16);
        add_frame(mid(639),   mid(300), 0.5,  16);
        add_frame(mid(640),   mid(300), 0.5,  16);
        add_frame(mid(959),   mid(40),  0.75, 16);
        add_frame(mid(960),   mid(40),  0.75, 16);
        add_frame(0.8,        mid(1),   0.75, 16);
        add_frame(mid(1),     0.8,      0.75, 16);
        convert_frames();

        // raise start in the middle of a frame and hold it
        $display("tb_logic: start raised in a frame");
        add_frame(mid(100),  mid(900), 0.6, 16);
        add_frame(VDDA,      mid(900), 0.6, 16);
        apply_frame(0);
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        @(posedge model.sar.rng_clk) in_flight_began = $realtime;
        repeat (7) @(posedge clk);
        #(PERIOD / 4) start = 1'b1;
        @(posedge model.sar.ts) apply_frame(1);
        @(posedge model.sar.rng_clk);
        check(near($realtime - in_flight_began, FRAME_CYCLES * PERIOD),
              $sformatf("next frame began %0.1f ns after the one in flight", $realtime - in_flight_began));
        @(negedge clk) start = 1'b0;
        repeat (FRAME_CYCLES + 2) @(posedge clk);
        check(expected.size() == 0, "a frame did not end after start was raised in it");
        stimulus_hg.delete();
        stimulus_lg.delete();
        stimulus_vthresh.delete();
        stimulus_trim.delete();

        // assert reset in the bit cycles
        $display("tb_logic: reset during a conversion");
        vin_hg = mid(600);
        @(negedge clk) start = 1'b1;
        @(posedge model.sar.rng_clk);
        @(negedge clk) start = 1'b0;
        repeat (3) @(posedge model.sar.latch);
        #5 checking = 1'b0;
        rst_n = 1'b0;
        #1 check_reset_values("after reset in a frame");
        expected.delete();
        began.delete();
        repeat (2) @(posedge clk);
        check_reset_values("two edges into reset");
        #(PERIOD / 4) rst_n = 1'b1;
        @(negedge clk);
        strobe_before = 1'b0;
        stray_move = 1'b0;
        checking = 1'b1;

        $display("tb_logic: one frame after reset");
        add_frame(mid(333), mid(20), 0.6, 16);
        convert_frames();

        // step the trim word between frames
        $display("tb_logic: trim word changed between frames");
        add_frame(mid(384), 0.0, 0.6, 16);
        add_frame(mid(384), 0.0, 0.6, 19);
        add_frame(mid(384), 0.0, 0.6, 6);
        add_frame(mid(384), 0.0, 0.6, 31);
        add_frame(mid(384), 0.0, 0.6, 0);
        add_frame(mid(384), 0.0, 0.6, 25);
        convert_trim_steps();
        add_frame(VDDA, mid(700), 0.6, 12);
        add_frame(VDDA, mid(700), 0.6, 20);
        add_frame(VDDA, mid(700), 0.6, 3);
        convert_trim_steps();

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

    // stop a hung run
    initial begin
        repeat (MAX_CYCLES) @(posedge clk);
        check(1'b0, "time-out");
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule

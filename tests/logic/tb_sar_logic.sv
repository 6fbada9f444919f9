// sar_logic testbench

`timescale 1ns / 1ps

module tb_sar_logic;

    localparam real PERIOD   = 62.5;
    localparam real VREF     = 0.8;
    localparam real VTHRESH  = 0.6;
    localparam real TOLERANCE = 0.01;
    localparam int  FRAMES   = 10;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start = 1'b0;
    logic        rng = 1'b0;
    logic        cmp = 1'b0;
    logic        rng_clk, latch, sel_hg, sel_lg, trk, ts, valid;
    logic [9:0]  dac;
    logic [10:0] dout;

    sar_logic dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    int passed = 0;
    int failed = 0;

    task automatic check(input bit condition, input string message);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0.3f ns: %s", $realtime, message);
        end
    endtask

    // stimulus, one frame per entry
    // HG and LG frames alternate. Levels sit mid-way between code transitions,
    // plus the clamps below 0 V and above vref.
    real hg_levels [FRAMES] = '{0.2001, 0.7000, 0.0001, 0.7900, 0.5999, 0.6500, -0.0500, 0.7500, 0.3333, 0.6100};
    real lg_levels [FRAMES] = '{0.1000, 0.4004, 0.5000, 0.7999, 0.7000, 0.9000, 0.3000, 0.0002, 0.2000, 0.5550};

    function automatic int ideal_code(input real level);
        real scaled;
        scaled = 1024.0 * level / VREF;
        if (scaled < 0.0) return 0;
        if (scaled >= 1023.0) return 1023;
        return int'($floor(scaled));
    endfunction

    // behavioural range latch and front end
    int   frame_index = 0;
    real  vin_hg = 0.0;
    real  vin_lg = 0.0;
    real  sampled = 0.0;
    bit   path_lg = 1'b0;
    logic [10:0] expected [$];

    always @(posedge rng_clk) begin
        vin_hg = hg_levels[frame_index % FRAMES];
        vin_lg = lg_levels[frame_index % FRAMES];
        frame_index++;
        #2 rng = vin_hg > VTHRESH;
        expected.push_back({rng, 10'(ideal_code(rng ? vin_lg : vin_hg))});
    end

    always @(posedge sel_hg) path_lg = 1'b0;
    always @(posedge sel_lg) path_lg = 1'b1;

    always @(negedge trk) sampled = path_lg ? vin_lg : vin_hg;

    // ideal comparator, cmp = 1 keeps the trial bit
    always @(posedge latch) #1 cmp = 1024.0 * sampled / VREF >= real'(dac);

    // record frame timing
    realtime frame_start = 0;
    realtime trk_rise = -1, trk_fall = -1, ts_fall = -1, ts_rise = -1;
    realtime sel_rise = -1, sel_fall = -1;
    int      latch_pulses = 0;
    bit      latch_on_time = 1'b1;

    function automatic bit at(input realtime when, input real cycles);
        return when >= 0 && ((when - frame_start) - cycles * PERIOD < TOLERANCE)
                         && ((when - frame_start) - cycles * PERIOD > -TOLERANCE);
    endfunction

    always @(posedge rng_clk) begin
        frame_start   = $realtime;
        trk_rise      = -1;
        trk_fall      = -1;
        sel_rise      = -1;
        sel_fall      = -1;
        ts_fall       = -1;
        latch_pulses  = 0;
        latch_on_time = 1'b1;
    end

    always @(posedge trk) trk_rise = $realtime;
    always @(negedge trk) trk_fall = $realtime;
    always @(posedge sel_hg or posedge sel_lg) sel_rise = $realtime;
    always @(negedge sel_hg or negedge sel_lg) sel_fall = $realtime;
    always @(negedge ts) ts_fall = $realtime;
    // check the phases when ts closes the frame
    // The next frame's rng_clk coincides with valid, so the phases are
    // judged here, before that edge clears them.
    always @(posedge ts) begin
        ts_rise = $realtime;
        if (ts_fall >= 0 && rst_n === 1'b1) begin
            check(at(trk_rise, 0.5) && at(trk_fall, 4.5), "trk outside 0.5 to 4.5");
            check(at(sel_rise, 0.5) && at(sel_fall, 4.5), "path select outside 0.5 to 4.5");
            check(at(ts_fall, 4.5) && at(ts_rise, 15.5), "ts low outside 4.5 to 15.5");
            check(latch_pulses == 10 && latch_on_time,
                  $sformatf("%0d latch pulses, on time %0d", latch_pulses, latch_on_time));
        end
        ts_fall = -1;
    end

    always @(posedge latch) begin
        latch_pulses++;
        if (!at($realtime, 4.5 + latch_pulses)) latch_on_time = 1'b0;
    end

    // continuous checks
    bit checking = 1'b0;
    bit dout_moved = 1'b0;
    int strobes = 0;

    always @(dout) if (checking) dout_moved = 1'b1;

    always @(negedge clk) begin
        if (checking) begin
            if (dout_moved && !valid) check(1'b0, "dout changed without a valid strobe");
            dout_moved = 1'b0;
        end
    end

    always @(sel_hg or sel_lg) begin
        if (sel_hg === 1'b1 && sel_lg === 1'b1) check(1'b0, "sel_hg and sel_lg both high");
    end

    always @(posedge latch) begin
        if (clk !== 1'b0) check(1'b0, "latch high while clk is high");
    end

    // compare each word at its strobe
    always @(posedge valid) begin
        logic [10:0] want;
        #1;
        strobes++;
        if (expected.size() == 0) begin
            check(1'b0, "valid strobe with no frame pending");
        end else begin
            want = expected.pop_front();
            check(dout === want,
                  $sformatf("frame %0d dout %b_%0d, expected %b_%0d", strobes,
                            dout[10], dout[9:0], want[10], want[9:0]));
            check($realtime - 1 - ts_rise - PERIOD / 2 < TOLERANCE
                  && $realtime - 1 - ts_rise - PERIOD / 2 > -TOLERANCE,
                  "valid not at the edge after cycle 15");
        end
        @(posedge clk) #1 check(valid === 1'b0, "valid longer than one cycle");
    end

    // flag an unknown output
    // The reduction XOR is used because this Icarus returns 1 from
    // $isunknown on some words that hold no x.
    function automatic logic [27:0] output_word();
        return {rng_clk, latch, sel_hg, sel_lg, trk, ts, dac, dout, valid};
    endfunction

    function automatic bit outputs_unknown();
        logic [27:0] word;
        word = output_word();
        return (^word) === 1'bx;
    endfunction

    task automatic check_reset_state(input string when);
        check(!outputs_unknown(), $sformatf("output unknown %s: %b", when, output_word()));
        check(ts === 1'b1 && {rng_clk, latch, sel_hg, sel_lg, trk, dac, dout, valid} === '0,
              {"output not at its reset value ", when});
    endtask

    // frame and strobe times
    // The queues sit in the module because this Icarus crashes on a queue
    // declared in an automatic task.
    realtime frame_times [$];
    realtime strobe_times [$];

    always @(posedge rng_clk) frame_times.push_back($realtime);
    always @(posedge valid) strobe_times.push_back($realtime);

    function automatic bit near(input realtime a, input realtime b);
        return a - b < TOLERANCE && b - a < TOLERANCE;
    endfunction

    // raise start for the one rising edge at edge_time
    task automatic pulse_start(input realtime edge_time);
        #(edge_time - PERIOD + 4 - $realtime) start = 1'b1;
        #(PERIOD) start = 1'b0;
    endtask

    task automatic check_frames(input realtime first, input int count, input string what);
        check(frame_times.size() == count && strobe_times.size() == count,
              $sformatf("%s: %0d frames and %0d strobes, expected %0d", what, frame_times.size(),
                        strobe_times.size(), count));
        for (int i = 0; i < count && i < frame_times.size(); i++)
            check(near(frame_times[i], first + 16 * i * PERIOD),
                  $sformatf("%s: frame %0d began %0.3f ns after the first edge, expected %0.3f", what, i,
                            frame_times[i] - first, 16 * i * PERIOD));
        for (int i = 0; i < count && i < strobe_times.size() && i < frame_times.size(); i++)
            check(near(strobe_times[i], frame_times[i] + 16 * PERIOD),
                  $sformatf("%s: strobe %0d came %0.3f ns after its frame began", what, i,
                            strobe_times[i] - frame_times[i]));
        check(expected.size() == 0, $sformatf("%s: %0d words not delivered", what, expected.size()));
    endtask

    // one-cycle start pulses while frames run
    // Frame A begins from idle, a pulse in its cycle 8 requests frame B, and
    // the pulses under test fall in frame B, so that a pulse in cycle 0 of B
    // is apart from the one that began A. Each must give frame C, right
    // after B, and nothing more.
    task automatic pulses_in_frame(input int cycle, input int second_cycle);
        realtime began;
        string   what;
        if (second_cycle < 0) what = $sformatf("pulse in cycle %0d", cycle);
        else what = $sformatf("pulses in cycles %0d and %0d", cycle, second_cycle);
        @(posedge clk) #4 start = 1'b1;
        @(posedge clk) #4 start = 1'b0;
        frame_times.delete();
        strobe_times.delete();
        @(posedge rng_clk) began = $realtime;
        pulse_start(began + 8 * PERIOD);
        pulse_start(began + (16 + cycle) * PERIOD);
        if (second_cycle >= 0) pulse_start(began + (16 + second_cycle) * PERIOD);
        #(began + (3 * 16 + 20) * PERIOD - $realtime);
        check_frames(began, 3, what);
        check(ts === 1'b1 && rng_clk === 1'b0 && trk === 1'b0, {what, ": not idle after the frames"});
    endtask

    // release reset at a phase of the clock
    // Reset is asserted at the same phase of cycle 7 of a frame, released
    // that fraction of a period after a rising edge, and start is registered
    // on the third edge after that one, as in the whole-circuit decks. The
    // outputs, sampled after every clock edge from the one after the release
    // to the end of the first frame, must not depend on the phase.
    string first_trace;

    task automatic release_at_phase(input int eighths);
        realtime edge0;
        realtime began;
        string   trace;
        string   what;
        what = $sformatf("reset phase %0d/8", eighths);

        checking = 1'b0;
        @(posedge clk) #4 start = 1'b1;
        @(posedge clk) #4 start = 1'b0;
        @(posedge rng_clk) began = $realtime;
        #(began + 7 * PERIOD + eighths * PERIOD / 8 - $realtime) rst_n = 1'b0;
        #1 check_reset_state({"after reset asserted at ", what});
        expected.delete();
        repeat (2) @(posedge clk);
        #1 check_reset_state({"two edges into reset at ", what});
        @(negedge clk) #1 check_reset_state({"in the low phase of reset at ", what});

        @(posedge clk) edge0 = $realtime;
        #(eighths * PERIOD / 8) rst_n = 1'b1;
        frame_index = 2;
        frame_times.delete();
        strobe_times.delete();
        checking = 1'b1;
        fork
            pulse_start(edge0 + 3 * PERIOD);
            begin
                trace = "";
                for (int half = 2; half <= 2 * (4 + 16 + 2); half++) begin
                    #(edge0 + half * PERIOD / 2 + 2 - $realtime);
                    trace = {trace, $sformatf("%b ", output_word())};
                    if (half == 6)
                        check_reset_state({"idle before the first frame at ", what});
                end
            end
        join
        check_frames(edge0 + 4 * PERIOD, 1, what);
        if (eighths == 0) first_trace = trace;
        else check(trace == first_trace, {what, ": outputs differ from those at phase 0"});
    endtask

    // hold start high through the release of reset
    // The release takes exactly two rising edges to reach the logic, so the
    // first frame begins on the fourth edge after the one before the release.
    // Released right at an edge, the first stage may or may not take that
    // edge, and the frame may come one edge earlier.
    task automatic release_under_start(input int eighths);
        realtime edge0;
        string   what;
        what = $sformatf("start high through a release at phase %0d/8", eighths);
        checking = 1'b0;
        @(negedge clk) rst_n = 1'b0;
        #1 check_reset_state({"in reset, ", what});
        expected.delete();
        start = 1'b1;
        frame_times.delete();
        strobe_times.delete();
        @(posedge clk) edge0 = $realtime;
        #(eighths * PERIOD / 8) rst_n = 1'b1;
        checking = 1'b1;
        @(posedge rng_clk) #4 start = 1'b0;
        check(near(frame_times[0], edge0 + 4 * PERIOD)
              || (eighths == 0 && near(frame_times[0], edge0 + 3 * PERIOD)),
              $sformatf("%s: first frame began %0.3f ns after the edge before the release", what,
                        frame_times[0] - edge0));
        repeat (16 + 4) @(posedge clk);
        check_frames(frame_times[0], 1, what);
    endtask

    initial begin
        // assert reset from an unknown level, as at power-up
        $display("tb_sar_logic: reset at power-up");
        #1 rst_n = 1'b0;
        #10 check_reset_state("at power-up");

        // release reset between edges and idle
        #(3 * PERIOD) rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #1 check(ts === 1'b1 && trk === 1'b0 && rng_clk === 1'b0 && valid === 1'b0,
                 "idle state after reset");
        check(!outputs_unknown(), $sformatf("output unknown while idle: %b", output_word()));

        // start is registered, the frame begins one edge later
        $display("tb_sar_logic: %0d frames back to back", FRAMES);
        checking = 1'b1;
        #4 start = 1'b1;
        @(posedge clk) #1 check(rng_clk === 1'b0, "frame began on the edge that registered start");
        @(posedge clk) #1 check(rng_clk === 1'b1, "frame did not begin on the next edge");

        // drop start during the last frame
        wait (frame_index == FRAMES);
        @(posedge clk) #4 start = 1'b0;
        wait (strobes == FRAMES);
        repeat (20) @(posedge clk);
        #1 check(expected.size() == 0 && strobes == FRAMES,
                 $sformatf("%0d strobes for %0d frames", strobes, FRAMES));
        check(ts === 1'b1 && rng_clk === 1'b0 && trk === 1'b0, "idle state after the last frame");

        // assert reset during a latch pulse
        $display("tb_sar_logic: reset during a conversion");
        checking = 1'b0;
        start = 1'b1;
        wait (latch === 1'b1);
        repeat (3) @(posedge latch);
        #5 rst_n = 1'b0;
        #1 check_reset_state("after reset in a frame");
        expected.delete();
        start = 1'b0;
        #(2.3 * PERIOD) rst_n = 1'b1;

        // convert once more after reset
        $display("tb_sar_logic: one frame after reset");
        frame_index = 1;
        strobes = 0;
        checking = 1'b1;
        @(posedge clk) #4 start = 1'b1;
        @(posedge rng_clk) #4 start = 1'b0;
        repeat (20) @(posedge clk);
        check(strobes == 1 && expected.size() == 0, "frame after reset did not complete");

        $display("tb_sar_logic: one start pulse in each cycle of a frame");
        for (int cycle = 0; cycle < 16; cycle++) pulses_in_frame(cycle, -1);

        $display("tb_sar_logic: two start pulses in one frame");
        pulses_in_frame(3, 9);

        $display("tb_sar_logic: reset released at eight phases of the clock");
        for (int eighths = 0; eighths < 8; eighths++) release_at_phase(eighths);

        $display("tb_sar_logic: start held high through the release of reset");
        for (int eighths = 0; eighths < 8; eighths++) release_under_start(eighths);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    // stop a hung run
    initial begin
        #(200 * 16 * PERIOD);
        check(1'b0, "time-out");
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule

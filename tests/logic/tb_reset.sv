// Reset test of the conversion logic

`timescale 1ns / 1ps

module tb_reset;

    localparam real PERIOD = 62.5;
    localparam int  OUTPUT_BITS = 28;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start = 1'b0;
    logic [4:0]  trim = 5'd16;
    real         vin_hg = 0.3;
    real         vin_lg = 0.1;
    real         vthresh = 0.6;
    real         vref = 0.0;
    logic [10:0] dout;
    logic        valid;

    slaqo_model model (.*);

    always #(PERIOD / 2) clk = ~clk;

    // every output of sar_logic, and the name of each bit
    function automatic logic [OUTPUT_BITS - 1:0] outputs();
        return {model.sar.rng_clk, model.sar.latch, model.sar.sel_hg, model.sar.sel_lg,
                model.sar.trk, model.sar.ts, model.sar.dac, model.sar.dout, model.sar.valid};
    endfunction

    function automatic string bit_name(input int index);
        if (index == 0) return "valid";
        if (index <= 11) return $sformatf("dout[%0d]", index - 1);
        if (index <= 21) return $sformatf("dac[%0d]", index - 12);
        case (index)
            22: return "ts";
            23: return "trk";
            24: return "sel_lg";
            25: return "sel_hg";
            26: return "latch";
            default: return "rng_clk";
        endcase
    endfunction

    bit unknown [OUTPUT_BITS];
    int samples = 0;

    // Each bit is compared on its own, because this Icarus returns 1 from
    // $isunknown on some words that hold no x.
    task automatic sample(input string when);
        logic [OUTPUT_BITS - 1:0] word;
        word = outputs();
        samples++;
        for (int i = 0; i < OUTPUT_BITS; i++) begin
            if (word[i] === 1'bx || word[i] === 1'bz) begin
                if (!unknown[i]) $display("tb_reset: %s is %b %s", bit_name(i), word[i], when);
                unknown[i] = 1'b1;
            end
        end
    endtask

    int unknown_outputs;

    initial begin
        foreach (unknown[i]) unknown[i] = 1'b0;
        wait (slaqo_params::loaded);
        vref = slaqo_params::vref;

        // assert reset from an unknown level, as at power-up
        $display("tb_reset: reset at power-up");
        #1 rst_n = 1'b0;
        #10 sample("before the first clock edge in reset");
        repeat (3) @(posedge clk);
        #1 sample("after three clock edges in reset");
        #(PERIOD / 4) rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #1 sample("idle after reset");

        // assert reset in the bit cycles
        $display("tb_reset: reset during a conversion");
        @(negedge clk) start = 1'b1;
        @(posedge model.sar.rng_clk);
        @(negedge clk) start = 1'b0;
        repeat (3) @(posedge model.sar.latch);
        #5 rst_n = 1'b0;
        #1 sample("right after reset in a frame");
        repeat (2) @(posedge clk);
        #1 sample("two edges into reset in a frame");
        #(PERIOD / 4) rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #1 sample("idle after the second reset");

        // release reset at eight phases of the clock
        $display("tb_reset: release at eight phases of the clock");
        for (int eighths = 0; eighths < 8; eighths++) begin
            @(negedge clk) rst_n = 1'b0;
            #1 sample($sformatf("in reset before a release at phase %0d/8", eighths));
            @(posedge clk) #(eighths * PERIOD / 8) rst_n = 1'b1;
            #1 sample($sformatf("right after a release at phase %0d/8", eighths));
            repeat (3) @(posedge clk);
            #1 sample($sformatf("three edges after a release at phase %0d/8", eighths));
        end

        unknown_outputs = 0;
        foreach (unknown[i]) unknown_outputs += unknown[i];
        $display("tb_reset: %0d output bits at %0d instants", OUTPUT_BITS, samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // stop a hung run
    initial begin
        repeat (200) @(posedge clk);
        $error("tb_reset: time-out");
        $finish;
    end

endmodule

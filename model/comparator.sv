// Comparator

`timescale 1ns / 1ps

module slaqo_comparator (
    input  logic       latch,
    input  logic [4:0] trim,
    input  real        sampled,
    input  real        dac_level,
    output logic       cmp
);

    import slaqo_params::*;

    real noise;

    initial cmp = 1'b0;

    // keep the trial bit when the input is above the DAC
    always @(posedge latch) begin
        if ((^trim) === 1'bx)
            $error("comparator: trim word %b unknown at %0t", trim, $realtime);
        if (sampled != sampled || dac_level != dac_level)
            $error("comparator: no sampled input or DAC level at %0t", $realtime);
        noise = comparator_noise * $dist_normal(comparator_state, 0, NORMAL_SCALE) / NORMAL_SCALE;
        cmp = sampled + trim_offset[trim] + noise > dac_level;
    end

endmodule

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
    real held;

    initial cmp = 1'b0;

    // keep the trial bit when the input is above the DAC
    // The latch holds its last decision until the next one, and the held side loads the
    // preamplifier more, so a held 1 raises the trip point by half the gap and a held 0 lowers it.
    always @(posedge latch) begin
        if ((^trim) === 1'bx)
            $error("comparator: trim word %b unknown at %0t", trim, $realtime);
        if (sampled != sampled || dac_level != dac_level)
            $error("comparator: no sampled input or DAC level at %0t", $realtime);
        noise = comparator_noise * $dist_normal(comparator_state, 0, NORMAL_SCALE) / NORMAL_SCALE;
        held = cmp ? 1.0 : -1.0;
        cmp = sampled + trim_offset[trim] + noise > dac_level + held * decision_memory / 2;
    end

endmodule

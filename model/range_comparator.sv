// Range comparator

`timescale 1ns / 1ps

module slaqo_range_comparator (
    input  logic rng_clk,
    input  real  vin_hg,
    input  real  vthresh,
    output logic rng
);

    import slaqo_params::*;

    real noise;

    initial rng = 1'b0;

    // choose the low-gain path above the threshold
    always @(posedge rng_clk) begin
        noise = range_noise * $dist_normal(range_state, 0, NORMAL_SCALE) / NORMAL_SCALE;
        rng = vin_hg > vthresh + range_offset + noise;
    end

endmodule

// Slaqo macro model

`timescale 1ns / 1ps

module slaqo_model (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [4:0]  trim,
    input  real         vin_hg,
    input  real         vin_lg,
    input  real         vthresh,
    input  real         vref,
    output logic [10:0] dout,
    output logic        valid
);

    logic       rng;
    logic       cmp;
    logic       rng_clk;
    logic       latch;
    logic       sel_hg;
    logic       sel_lg;
    logic       trk;
    logic       ts;
    logic [9:0] dac;
    real        dac_level;
    real        sampled;

    // read the parameter file named by +params
    initial begin
        string path;
        string message;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "slaqo_model: no parameter file, give +params=FILE");
        message = slaqo_params::load(path);
        if (message != "")
            $fatal(1, "slaqo_model: %s", message);
    end

    slaqo_range_comparator range_comparator (
        .rng_clk(rng_clk),
        .vin_hg (vin_hg),
        .vthresh(vthresh),
        .rng    (rng)
    );

    slaqo_sampler sampler (
        .sel_hg   (sel_hg),
        .sel_lg   (sel_lg),
        .ts       (ts),
        .vin_hg   (vin_hg),
        .vin_lg   (vin_lg),
        .dac_level(dac_level),
        .sampled  (sampled)
    );

    slaqo_binary_dac binary_dac (
        .dac  (dac),
        .vref (vref),
        .level(dac_level)
    );

    slaqo_comparator comparator (
        .latch    (latch),
        .trim     (trim),
        .sampled  (sampled),
        .dac_level(dac_level),
        .cmp      (cmp)
    );

    sar_logic sar (
        .clk    (clk),
        .rst_n  (rst_n),
        .start  (start),
        .rng    (rng),
        .cmp    (cmp),
        .rng_clk(rng_clk),
        .latch  (latch),
        .sel_hg (sel_hg),
        .sel_lg (sel_lg),
        .trk    (trk),
        .ts     (ts),
        .dac    (dac),
        .dout   (dout),
        .valid  (valid)
    );

endmodule

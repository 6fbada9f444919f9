// Binary DAC

`timescale 1ns / 1ps

module slaqo_binary_dac (
    input  logic [9:0] dac,
    input  real        vref,
    output real        level
);

    import slaqo_params::*;

    // sum the bit weights, scaled by the reference pin
    // The weights are volts at the parameter file's vref. An unknown bit
    // gives no level (NaN), which the comparator reports.
    always @(dac or vref or loaded) begin
        if (!loaded || (^dac) === 1'bx) begin
            level = 0.0 / 0.0;
        end else begin
            level = 0.0;
            for (int k = 0; k < BITS; k++)
                if (dac[k]) level += dac_weight[k];
            level *= vref / slaqo_params::vref;
        end
    end

endmodule

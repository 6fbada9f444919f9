// Sampler

`timescale 1ns / 1ps

module slaqo_sampler (
    input  logic sel_hg,
    input  logic sel_lg,
    input  logic ts,
    input  real  vin_hg,
    input  real  vin_lg,
    input  real  dac_level,
    output real  sampled
);

    import slaqo_params::*;

    localparam real SECOND = 1.0e9;

    logic    path_lg;
    real     bus_start;
    realtime selected_at = -1.0;
    realtime released_at = -1.0;
    real     track_time;
    real     selected_input;
    real     noise;

    initial sampled = 0.0;

    // start tracking from the bottom plates
    // The bottom plates still hold the previous frame's final code when the
    // path closes, so the bus starts from that DAC level.
    always @(posedge sel_hg or posedge sel_lg) begin
        if (sel_hg === 1'b1 && sel_lg === 1'b1)
            $error("sampler: both paths selected at %0t", $realtime);
        path_lg = sel_lg;
        bus_start = dac_level;
        selected_at = $realtime;
        released_at = -1.0;
    end

    always @(negedge sel_hg or negedge sel_lg) begin
        if (selected_at >= 0.0) released_at = $realtime;
    end

    // hold the bus when the top plate opens
    // When the path opens on the same edge, released_at may not be set yet,
    // and the tracking time then ends now.
    always @(negedge ts) begin
        if (selected_at < 0.0) begin
            $error("sampler: top plate opened at %0t with no path tracked", $realtime);
            sampled = 0.0 / 0.0;
        end else begin
            track_time = ((released_at >= selected_at ? released_at : $realtime) - selected_at) / SECOND;
            selected_input = path_lg ? vin_lg : vin_hg;
            if (track_tau > 0.0)
                sampled = selected_input + (bus_start - selected_input) * $exp(-track_time / track_tau);
            else
                sampled = selected_input;

            // kT/C frozen on the top plate and the reference capacitor, one draw a sample
            noise = sampling_noise * $dist_normal(sampling_state, 0, NORMAL_SCALE) / NORMAL_SCALE;
            sampled = sampled + noise;
        end
        selected_at = -1.0;
    end

endmodule

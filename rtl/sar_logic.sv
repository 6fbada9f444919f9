// SAR conversion control

module sar_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        rng,
    input  logic        cmp,
    output logic        rng_clk,
    output logic        latch,
    output logic        sel_hg,
    output logic        sel_lg,
    output logic        trk,
    output logic        ts,
    output logic [9:0]  dac,
    output logic [10:0] dout,
    output logic        valid
);

    localparam logic [3:0] LAST_CYCLE = 4'd15;

    // enter through one kit buffer each
    // The comparator and the range latch then drive one known gate whatever
    // synthesis makes of the fanout, and the clock enters its tree at one cell
    // (buf_4: the clock reaches 39 flip-flops and the clock gate).
    logic clk_i;
    logic rst_n_i;
    logic start_i;
    logic rng_i;
    logic cmp_i;

    sg13g2_buf_4 clk_buf   (.A(clk),   .X(clk_i));
    sg13g2_buf_1 rst_n_buf (.A(rst_n), .X(rst_n_i));
    sg13g2_buf_1 start_buf (.A(start), .X(start_i));
    sg13g2_buf_1 rng_buf   (.A(rng),   .X(rng_i));
    sg13g2_buf_1 cmp_buf   (.A(cmp),   .X(cmp_i));

    logic       start_q;
    logic       start_last;
    logic       request;
    logic       running;
    logic [3:0] cycle;
    logic       range_q;
    logic       latch_enable;
    logic       ts_n;
    logic       ts_n_next;
    logic       clk_n;
    logic       gate_clock;

    // synchronise the release of reset
    // rst_n clears both stages at once, but its release passes through two
    // flip-flops, so the logic leaves reset just after a rising edge whatever
    // the phase of rst_n. The first stage may go metastable and gets a whole
    // cycle to settle. Both stages are kit cells placed by hand, so synthesis
    // keeps them and the SDC can name reset_sync2.
    logic reset_meta;
    logic reset_n;

    sg13g2_dfrbpq_1 reset_sync1 (
        .CLK    (clk_i),
        .D      (1'b1),
        .RESET_B(rst_n_i),
        .Q      (reset_meta)
    );

    // _1 drives the 38 loads of reset_n: a 1.8 ns edge at the slow corner, well
    // inside the recovery time left after the rising edge
    sg13g2_dfrbpq_1 reset_sync2 (
        .CLK    (clk_i),
        .D      (reset_meta),
        .RESET_B(rst_n_i),
        .Q      (reset_n)
    );

    // step the frame counter
    // A rising start that cannot begin a frame at once is held as one
    // request, and the frame after the current one begins on it. A start held
    // high raises no request, so back-to-back frames and the frame after the
    // last one are as without the request.
    logic       frame_end;
    logic       frame_begin;
    logic       next_running;
    logic [3:0] next_cycle;
    logic       next_request;

    assign frame_end = running && cycle == LAST_CYCLE;

    always_comb begin
        if (running && !frame_end) begin
            next_running = 1'b1;
            next_cycle   = cycle + 4'd1;
        end else begin
            next_running = start_q || request;
            next_cycle   = 4'd0;
        end
    end

    assign frame_begin  = next_running && next_cycle == 4'd0;
    assign next_request = !frame_begin && (request || (start_q && !start_last));

    // register the rising-edge outputs
    always_ff @(posedge clk_i or negedge reset_n) begin
        if (!reset_n) begin
            start_q      <= 1'b0;
            start_last   <= 1'b0;
            request      <= 1'b0;
            running      <= 1'b0;
            cycle        <= 4'd0;
            rng_clk      <= 1'b0;
            latch_enable <= 1'b0;
        end else begin
            start_q      <= start_i;
            start_last   <= start_q;
            request      <= next_request;
            running      <= next_running;
            cycle        <= next_cycle;
            rng_clk      <= frame_begin;
            latch_enable <= next_running && next_cycle >= 4'd5 && next_cycle <= 4'd14;
        end
    end

    // load and resolve the SAR register
    always_ff @(posedge clk_i or negedge reset_n) begin
        if (!reset_n) begin
            dac <= '0;
        end else if (next_running && next_cycle == 4'd1) begin
            dac <= 10'b10_0000_0000;
        end else if (next_running && next_cycle >= 4'd6) begin
            dac[4'd15 - next_cycle] <= cmp_i;
            if (next_cycle != LAST_CYCLE)
                dac[4'd14 - next_cycle] <= 1'b1;
        end
    end

    // load the output word
    always_ff @(posedge clk_i or negedge reset_n) begin
        if (!reset_n) begin
            dout  <= '0;
            valid <= 1'b0;
        end else begin
            valid <= frame_end;
            if (frame_end)
                dout <= {range_q, dac};
        end
    end

    // drive the switch phases on the falling edge
    // The range decision is taken from rng itself at 0.5, because range_q
    // changes on that same edge.
    always_ff @(negedge clk_i or negedge reset_n) begin
        if (!reset_n) begin
            range_q <= 1'b0;
            trk     <= 1'b0;
            sel_hg  <= 1'b0;
            sel_lg  <= 1'b0;
        end else begin
            if (running && cycle == 4'd0)
                range_q <= rng_i;
            trk    <= running && cycle <= 4'd3;
            sel_hg <= running && cycle <= 4'd3 && !(cycle == 4'd0 ? rng_i : range_q);
            sel_lg <= running && cycle <= 4'd3 &&  (cycle == 4'd0 ? rng_i : range_q);
        end
    end

    // open the top plate from 4.5 to 15.5
    // Every analog-facing output must come straight from a register, and the
    // kit has no set flip-flop that synthesis maps to. ts is therefore the
    // Q_N pin of a reset flip-flop, placed here by hand, so it resets high.
    assign clk_n     = !clk_i;
    assign ts_n_next = running && cycle >= 4'd4 && cycle <= 4'd14;

    sg13g2_dfrbp_1 ts_reg (
        .CLK    (clk_n),
        .D      (ts_n_next),
        .RESET_B(reset_n),
        .Q      (ts_n),
        .Q_N    (ts)
    );

    // gate the comparator latch clock
    // The kit's clock-gate cell passes its clock while the enable, caught in
    // the high phase of clk, is set. Its clock is the low phase of clk, forced
    // low in reset so that latch is low from the start of reset.
    assign gate_clock = reset_n && !clk_i;

    sg13g2_lgcp_1 latch_gate (
        .CLK (gate_clock),
        .GATE(latch_enable),
        .GCLK(latch)
    );

endmodule

module sar_logic (clk,
    cmp,
    latch,
    rng,
    rng_clk,
    rst_n,
    sel_hg,
    sel_lg,
    start,
    trk,
    ts,
    valid,
    dac,
    dout);
 input clk;
 input cmp;
 output latch;
 input rng;
 output rng_clk;
 input rst_n;
 output sel_hg;
 output sel_lg;
 input start;
 output trk;
 output ts;
 output valid;
 output [9:0] dac;
 output [10:0] dout;

 wire _000_;
 wire _001_;
 wire _002_;
 wire _003_;
 wire net3;
 wire net4;
 wire net5;
 wire clk_i_regs;
 wire _008_;
 wire _009_;
 wire _010_;
 wire _011_;
 wire _012_;
 wire _013_;
 wire _014_;
 wire _015_;
 wire _016_;
 wire _017_;
 wire _018_;
 wire _019_;
 wire _020_;
 wire _021_;
 wire _022_;
 wire _023_;
 wire _024_;
 wire _025_;
 wire _026_;
 wire _027_;
 wire _028_;
 wire _029_;
 wire _030_;
 wire _031_;
 wire _032_;
 wire _033_;
 wire _034_;
 wire _035_;
 wire _036_;
 wire _037_;
 wire _038_;
 wire _039_;
 wire _040_;
 wire _041_;
 wire _042_;
 wire _043_;
 wire _044_;
 wire _045_;
 wire _046_;
 wire _047_;
 wire _048_;
 wire _049_;
 wire _050_;
 wire _051_;
 wire _052_;
 wire _053_;
 wire _054_;
 wire _055_;
 wire _056_;
 wire _057_;
 wire _058_;
 wire _059_;
 wire _060_;
 wire _061_;
 wire _062_;
 wire _063_;
 wire _064_;
 wire _065_;
 wire _066_;
 wire _067_;
 wire _068_;
 wire _069_;
 wire _070_;
 wire _071_;
 wire _072_;
 wire _073_;
 wire _074_;
 wire _075_;
 wire _076_;
 wire _077_;
 wire _078_;
 wire _079_;
 wire _080_;
 wire _081_;
 wire _082_;
 wire _083_;
 wire _084_;
 wire _085_;
 wire _086_;
 wire _087_;
 wire _088_;
 wire _089_;
 wire _090_;
 wire _091_;
 wire _092_;
 wire _093_;
 wire _094_;
 wire _095_;
 wire _096_;
 wire clk_i;
 wire net2;
 wire cmp_i;
 wire frame_begin;
 wire frame_end;
 wire gate_clock;
 wire latch_enable;
 wire next_request;
 wire next_running;
 wire range_q;
 wire request;
 wire reset_meta;
 wire reset_n;
 wire rng_i;
 wire rst_n_i;
 wire running;
 wire start_i;
 wire start_last;
 wire start_q;
 wire ts_n;
 wire ts_n_next;
 wire net1;
 wire clknet_0_clk_i;
 wire clknet_1_0__leaf_clk_i;
 wire clknet_0_clk_i_regs;
 wire clknet_3_0__leaf_clk_i_regs;
 wire clknet_3_1__leaf_clk_i_regs;
 wire clknet_3_2__leaf_clk_i_regs;
 wire clknet_3_3__leaf_clk_i_regs;
 wire clknet_3_4__leaf_clk_i_regs;
 wire clknet_3_5__leaf_clk_i_regs;
 wire clknet_3_6__leaf_clk_i_regs;
 wire clknet_3_7__leaf_clk_i_regs;
 wire [3:0] cycle;
 wire [3:0] next_cycle;

 sg13g2_inv_1 _097__1 (.Y(net1),
    .A(clknet_3_3__leaf_clk_i_regs));
 sg13g2_inv_1 _098_ (.Y(_077_),
    .A(running));
 sg13g2_inv_1 _099_ (.Y(_078_),
    .A(cmp_i));
 sg13g2_inv_1 _100_ (.Y(_079_),
    .A(dac[8]));
 sg13g2_inv_1 _101_ (.Y(_080_),
    .A(dac[9]));
 sg13g2_inv_1 _102_ (.Y(_081_),
    .A(start_last));
 sg13g2_nand2_1 _103_ (.Y(_082_),
    .A(cycle[1]),
    .B(cycle[0]));
 sg13g2_nand3_1 _104_ (.B(cycle[0]),
    .C(cycle[2]),
    .A(cycle[1]),
    .Y(_083_));
 sg13g2_nand2b_1 _105_ (.Y(_084_),
    .B(_083_),
    .A_N(cycle[3]));
 sg13g2_nand4_1 _106_ (.B(cycle[0]),
    .C(cycle[2]),
    .A(cycle[1]),
    .Y(_085_),
    .D(cycle[3]));
 sg13g2_and2_1 _107_ (.A(running),
    .B(_085_),
    .X(_086_));
 sg13g2_nand2_1 _108_ (.Y(_087_),
    .A(running),
    .B(_085_));
 sg13g2_nand2_1 _109_ (.Y(_088_),
    .A(_084_),
    .B(_086_));
 sg13g2_inv_1 _110_ (.Y(next_cycle[3]),
    .A(_088_));
 sg13g2_nor2b_1 _111_ (.A(cycle[0]),
    .B_N(running),
    .Y(next_cycle[0]));
 sg13g2_nor2_1 _112_ (.A(cycle[1]),
    .B(cycle[0]),
    .Y(_089_));
 sg13g2_and2_1 _113_ (.A(running),
    .B(_089_),
    .X(_090_));
 sg13g2_nand2_1 _114_ (.Y(_091_),
    .A(running),
    .B(_089_));
 sg13g2_nor3_1 _115_ (.A(cycle[2]),
    .B(next_cycle[3]),
    .C(_091_),
    .Y(_092_));
 sg13g2_mux2_1 _116_ (.A0(range_q),
    .A1(rng_i),
    .S(_092_),
    .X(_014_));
 sg13g2_a21o_1 _117_ (.A2(cycle[0]),
    .A1(cycle[1]),
    .B1(cycle[2]),
    .X(_093_));
 sg13g2_nand3_1 _118_ (.B(_083_),
    .C(_093_),
    .A(running),
    .Y(_094_));
 sg13g2_inv_1 _119_ (.Y(next_cycle[2]),
    .A(_094_));
 sg13g2_nand2_1 _120_ (.Y(_095_),
    .A(running),
    .B(_082_));
 sg13g2_nor2_1 _121_ (.A(_089_),
    .B(_095_),
    .Y(next_cycle[1]));
 sg13g2_nor2_1 _122_ (.A(cycle[2]),
    .B(cycle[3]),
    .Y(_030_));
 sg13g2_nand2_1 _123_ (.Y(_031_),
    .A(running),
    .B(_030_));
 sg13g2_inv_1 _124_ (.Y(_001_),
    .A(_031_));
 sg13g2_nand2_1 _125_ (.Y(_032_),
    .A(_089_),
    .B(_030_));
 sg13g2_mux2_1 _126_ (.A0(rng_i),
    .A1(range_q),
    .S(_032_),
    .X(_033_));
 sg13g2_nor2_1 _127_ (.A(_031_),
    .B(_033_),
    .Y(_002_));
 sg13g2_nand2b_1 _128_ (.Y(_034_),
    .B(_086_),
    .A_N(_030_));
 sg13g2_inv_1 _129_ (.Y(ts_n_next),
    .A(_034_));
 sg13g2_nor2_1 _130_ (.A(request),
    .B(start_q),
    .Y(_035_));
 sg13g2_nand2_1 _131_ (.Y(next_running),
    .A(_087_),
    .B(_035_));
 sg13g2_nor2b_1 _132_ (.A(clknet_1_0__leaf_clk_i),
    .B_N(reset_n),
    .Y(gate_clock));
 sg13g2_nand2_1 _133_ (.Y(_036_),
    .A(cycle[1]),
    .B(next_cycle[0]));
 sg13g2_nand3_1 _134_ (.B(cycle[2]),
    .C(next_cycle[0]),
    .A(cycle[1]),
    .Y(_037_));
 sg13g2_nor2_1 _135_ (.A(_088_),
    .B(_037_),
    .Y(_038_));
 sg13g2_nor2_1 _136_ (.A(_034_),
    .B(_038_),
    .Y(_000_));
 sg13g2_and2_1 _137_ (.A(_001_),
    .B(_033_),
    .X(_003_));
 sg13g2_a21oi_1 _138_ (.A1(start_q),
    .A2(_081_),
    .Y(_039_),
    .B1(request));
 sg13g2_nor2_1 _139_ (.A(_087_),
    .B(_039_),
    .Y(next_request));
 sg13g2_nor2_1 _140_ (.A(_086_),
    .B(_035_),
    .Y(frame_begin));
 sg13g2_or2_1 _141_ (.X(_040_),
    .B(_085_),
    .A(_077_));
 sg13g2_inv_1 _142_ (.Y(frame_end),
    .A(_040_));
 sg13g2_mux2_1 _143_ (.A0(dac[5]),
    .A1(dout[5]),
    .S(_040_),
    .X(_008_));
 sg13g2_mux2_1 _144_ (.A0(dac[4]),
    .A1(dout[4]),
    .S(_040_),
    .X(_009_));
 sg13g2_mux2_1 _145_ (.A0(dac[3]),
    .A1(dout[3]),
    .S(_040_),
    .X(_010_));
 sg13g2_mux2_1 _146_ (.A0(dac[2]),
    .A1(dout[2]),
    .S(_040_),
    .X(_011_));
 sg13g2_mux2_1 _147_ (.A0(dac[1]),
    .A1(dout[1]),
    .S(_040_),
    .X(_012_));
 sg13g2_mux2_1 _148_ (.A0(dac[0]),
    .A1(dout[0]),
    .S(_040_),
    .X(_013_));
 sg13g2_nor2_1 _149_ (.A(next_cycle[3]),
    .B(_037_),
    .Y(_041_));
 sg13g2_nand3_1 _150_ (.B(running),
    .C(_082_),
    .A(cycle[0]),
    .Y(_042_));
 sg13g2_a22oi_1 _151_ (.Y(_043_),
    .B1(_094_),
    .B2(_036_),
    .A2(_086_),
    .A1(_084_));
 sg13g2_nand2b_1 _152_ (.Y(_044_),
    .B(_043_),
    .A_N(_042_));
 sg13g2_mux2_1 _153_ (.A0(_079_),
    .A1(_078_),
    .S(_041_),
    .X(_045_));
 sg13g2_a21oi_1 _154_ (.A1(_044_),
    .A2(_045_),
    .Y(_015_),
    .B1(_092_));
 sg13g2_and3_1 _155_ (.X(_046_),
    .A(_084_),
    .B(_086_),
    .C(_094_));
 sg13g2_nand3_1 _156_ (.B(_086_),
    .C(_094_),
    .A(_084_),
    .Y(_047_));
 sg13g2_nor2_1 _157_ (.A(_082_),
    .B(_047_),
    .Y(_048_));
 sg13g2_o21ai_1 _158_ (.B1(dac[7]),
    .Y(_049_),
    .A1(_082_),
    .A2(_047_));
 sg13g2_a21oi_1 _159_ (.A1(cmp_i),
    .A2(_048_),
    .Y(_050_),
    .B1(_041_));
 sg13g2_a21oi_1 _160_ (.A1(_049_),
    .A2(_050_),
    .Y(_016_),
    .B1(_092_));
 sg13g2_nand2_1 _161_ (.Y(_051_),
    .A(_089_),
    .B(_046_));
 sg13g2_nand3_1 _162_ (.B(_089_),
    .C(_046_),
    .A(cmp_i),
    .Y(_052_));
 sg13g2_a21oi_1 _163_ (.A1(dac[6]),
    .A2(_051_),
    .Y(_053_),
    .B1(_048_));
 sg13g2_a21oi_1 _164_ (.A1(_052_),
    .A2(_053_),
    .Y(_017_),
    .B1(_092_));
 sg13g2_nor2_1 _165_ (.A(_042_),
    .B(_047_),
    .Y(_054_));
 sg13g2_o21ai_1 _166_ (.B1(dac[5]),
    .Y(_055_),
    .A1(_042_),
    .A2(_047_));
 sg13g2_a22oi_1 _167_ (.Y(_056_),
    .B1(_054_),
    .B2(cmp_i),
    .A2(_046_),
    .A1(_089_));
 sg13g2_a21oi_1 _168_ (.A1(_055_),
    .A2(_056_),
    .Y(_018_),
    .B1(_092_));
 sg13g2_nor2_1 _169_ (.A(_036_),
    .B(_047_),
    .Y(_057_));
 sg13g2_o21ai_1 _170_ (.B1(dac[4]),
    .Y(_058_),
    .A1(_036_),
    .A2(_047_));
 sg13g2_a21oi_1 _171_ (.A1(cmp_i),
    .A2(_057_),
    .Y(_059_),
    .B1(_054_));
 sg13g2_a21oi_1 _172_ (.A1(_058_),
    .A2(_059_),
    .Y(_019_),
    .B1(_092_));
 sg13g2_nand2_1 _173_ (.Y(_060_),
    .A(cycle[3]),
    .B(next_cycle[2]));
 sg13g2_nor2b_1 _174_ (.A(_060_),
    .B_N(_095_),
    .Y(_061_));
 sg13g2_nand2b_1 _175_ (.Y(_062_),
    .B(dac[3]),
    .A_N(_061_));
 sg13g2_a21oi_1 _176_ (.A1(cmp_i),
    .A2(_061_),
    .Y(_063_),
    .B1(_057_));
 sg13g2_a21oi_1 _177_ (.A1(_062_),
    .A2(_063_),
    .Y(_020_),
    .B1(_092_));
 sg13g2_nor2_1 _178_ (.A(_091_),
    .B(_060_),
    .Y(_064_));
 sg13g2_o21ai_1 _179_ (.B1(dac[2]),
    .Y(_065_),
    .A1(_091_),
    .A2(_060_));
 sg13g2_a21oi_1 _180_ (.A1(cmp_i),
    .A2(_064_),
    .Y(_066_),
    .B1(_061_));
 sg13g2_a21oi_1 _181_ (.A1(_065_),
    .A2(_066_),
    .Y(_021_),
    .B1(_092_));
 sg13g2_mux2_1 _182_ (.A0(range_q),
    .A1(dout[10]),
    .S(_040_),
    .X(_022_));
 sg13g2_a21o_1 _183_ (.A2(_043_),
    .A1(_090_),
    .B1(_034_),
    .X(_067_));
 sg13g2_mux2_1 _184_ (.A0(_078_),
    .A1(_080_),
    .S(_044_),
    .X(_068_));
 sg13g2_a21oi_1 _185_ (.A1(dac[9]),
    .A2(_067_),
    .Y(_069_),
    .B1(_092_));
 sg13g2_o21ai_1 _186_ (.B1(_069_),
    .Y(_023_),
    .A1(_067_),
    .A2(_068_));
 sg13g2_nor2_1 _187_ (.A(_042_),
    .B(_060_),
    .Y(_070_));
 sg13g2_o21ai_1 _188_ (.B1(dac[1]),
    .Y(_071_),
    .A1(_042_),
    .A2(_060_));
 sg13g2_a21oi_1 _189_ (.A1(cmp_i),
    .A2(_070_),
    .Y(_072_),
    .B1(_064_));
 sg13g2_a21oi_1 _190_ (.A1(_071_),
    .A2(_072_),
    .Y(_024_),
    .B1(_092_));
 sg13g2_o21ai_1 _191_ (.B1(dac[0]),
    .Y(_073_),
    .A1(_088_),
    .A2(_037_));
 sg13g2_a21oi_1 _192_ (.A1(cmp_i),
    .A2(_038_),
    .Y(_074_),
    .B1(_070_));
 sg13g2_a21oi_1 _193_ (.A1(_073_),
    .A2(_074_),
    .Y(_025_),
    .B1(_092_));
 sg13g2_nand2_1 _194_ (.Y(_075_),
    .A(dout[9]),
    .B(_040_));
 sg13g2_o21ai_1 _195_ (.B1(_075_),
    .Y(_026_),
    .A1(_080_),
    .A2(_040_));
 sg13g2_nand2_1 _196_ (.Y(_076_),
    .A(dout[8]),
    .B(_040_));
 sg13g2_o21ai_1 _197_ (.B1(_076_),
    .Y(_027_),
    .A1(_079_),
    .A2(_040_));
 sg13g2_mux2_1 _198_ (.A0(dac[7]),
    .A1(dout[7]),
    .S(_040_),
    .X(_028_));
 sg13g2_mux2_1 _199_ (.A0(dac[6]),
    .A1(dout[6]),
    .S(_040_),
    .X(_029_));
 sg13g2_inv_1 _200__2 (.Y(net2),
    .A(clknet_3_2__leaf_clk_i_regs));
 sg13g2_inv_1 _201__3 (.Y(net3),
    .A(clknet_3_2__leaf_clk_i_regs));
 sg13g2_inv_1 _202__4 (.Y(net4),
    .A(clknet_3_2__leaf_clk_i_regs));
 sg13g2_inv_1 _203__5 (.Y(net5),
    .A(clknet_3_2__leaf_clk_i_regs));
 sg13g2_dfrbpq_1 _204_ (.RESET_B(reset_n),
    .D(_014_),
    .Q(range_q),
    .CLK(net3));
 sg13g2_dfrbpq_1 _205_ (.RESET_B(reset_n),
    .D(_013_),
    .Q(dout[0]),
    .CLK(clknet_3_3__leaf_clk_i_regs));
 sg13g2_dfrbpq_1 _206_ (.RESET_B(reset_n),
    .D(_012_),
    .Q(dout[1]),
    .CLK(clknet_3_4__leaf_clk_i_regs));
 sg13g2_dfrbpq_1 _207_ (.RESET_B(reset_n),
    .D(_011_),
    .Q(dout[2]),
    .CLK(clknet_3_1__leaf_clk_i_regs));
 sg13g2_dfrbpq_1 _208_ (.RESET_B(reset_n),
    .D(_010_),
    .Q(dout[3]),
    .CLK(clknet_3_4__leaf_clk_i_regs));
 sg13g2_dfrbpq_1 _209_ (.RESET_B(reset_n),
    .D(_009_),
    .Q(dout[4]),
    .CLK(clknet_3_5__leaf_clk_i_regs));
 sg13g2_dfrbpq_1 _210_ (.RESET_B(reset_n),
    .D(_008_),
    .Q(dout[5]),
    .CLK(clknet_3_7__leaf_clk_i_regs));
 sg13g2_dfrbpq_1 _211_ (.RESET_B(reset_n),
    .D(_029_),
    .Q(dout[6]),
    .CLK(clknet_3_6__leaf_clk_i_regs));
 sg13g2_dfrbpq_1 _212_ (.RESET_B(reset_n),
    .D(_028_),
    .Q(dout[7]),
    .CLK(clknet_3_7__leaf_clk_i_regs));
 sg13g2_dfrbpq_1 _213_ (.RESET_B(reset_n),
    .D(_027_),
    .Q(dout[8]),
    .CLK(clknet_3_6__leaf_clk_i_regs));
 sg13g2_dfrbpq_1 _214_ (.RESET_B(reset_n),
    .D(_026_),
    .Q(dout[9]),
    .CLK(clknet_3_6__leaf_clk_i_regs));
 sg13g2_dfrbpq_1 _215_ (.RESET_B(reset_n),
    .D(_022_),
    .Q(dout[10]),
    .CLK(clknet_3_2__leaf_clk_i_regs));
 sg13g2_dfrbpq_1 _216_ (.RESET_B(reset_n),
    .D(_025_),
    .Q(dac[0]),
    .CLK(clknet_3_3__leaf_clk_i_regs));
 sg13g2_dfrbpq_1 _217_ (.RESET_B(reset_n),
    .D(_024_),
    .Q(dac[1]),
    .CLK(clknet_3_4__leaf_clk_i_regs));
 sg13g2_dfrbpq_1 _218_ (.RESET_B(reset_n),
    .D(_021_),
    .Q(dac[2]),
    .CLK(clknet_3_1__leaf_clk_i_regs));
 sg13g2_dfrbpq_1 _219_ (.RESET_B(reset_n),
    .D(_020_),
    .Q(dac[3]),
    .CLK(clknet_3_4__leaf_clk_i_regs));
 sg13g2_dfrbpq_1 _220_ (.RESET_B(reset_n),
    .D(_019_),
    .Q(dac[4]),
    .CLK(clknet_3_5__leaf_clk_i_regs));
 sg13g2_dfrbpq_1 _221_ (.RESET_B(reset_n),
    .D(_018_),
    .Q(dac[5]),
    .CLK(clknet_3_5__leaf_clk_i_regs));
 sg13g2_dfrbpq_1 _222_ (.RESET_B(reset_n),
    .D(_017_),
    .Q(dac[6]),
    .CLK(clknet_3_7__leaf_clk_i_regs));
 sg13g2_dfrbpq_1 _223_ (.RESET_B(reset_n),
    .D(_016_),
    .Q(dac[7]),
    .CLK(clknet_3_4__leaf_clk_i_regs));
 sg13g2_dfrbpq_1 _224_ (.RESET_B(reset_n),
    .D(_015_),
    .Q(dac[8]),
    .CLK(clknet_3_6__leaf_clk_i_regs));
 sg13g2_dfrbpq_1 _225_ (.RESET_B(reset_n),
    .D(_023_),
    .Q(dac[9]),
    .CLK(clknet_3_6__leaf_clk_i_regs));
 sg13g2_dfrbpq_1 _226_ (.RESET_B(reset_n),
    .D(frame_begin),
    .Q(rng_clk),
    .CLK(clknet_3_0__leaf_clk_i_regs));
 sg13g2_dfrbpq_1 _227_ (.RESET_B(reset_n),
    .D(start_i),
    .Q(start_q),
    .CLK(clknet_3_0__leaf_clk_i_regs));
 sg13g2_dfrbpq_1 _228_ (.RESET_B(reset_n),
    .D(start_q),
    .Q(start_last),
    .CLK(clknet_3_0__leaf_clk_i_regs));
 sg13g2_dfrbpq_1 _229_ (.RESET_B(reset_n),
    .D(next_request),
    .Q(request),
    .CLK(clknet_3_0__leaf_clk_i_regs));
 sg13g2_dfrbpq_1 _230_ (.RESET_B(reset_n),
    .D(next_running),
    .Q(running),
    .CLK(clknet_3_0__leaf_clk_i_regs));
 sg13g2_dfrbpq_1 _231_ (.RESET_B(reset_n),
    .D(next_cycle[0]),
    .Q(cycle[0]),
    .CLK(clknet_3_3__leaf_clk_i_regs));
 sg13g2_dfrbpq_1 _232_ (.RESET_B(reset_n),
    .D(next_cycle[1]),
    .Q(cycle[1]),
    .CLK(clknet_3_1__leaf_clk_i_regs));
 sg13g2_dfrbpq_1 _233_ (.RESET_B(reset_n),
    .D(next_cycle[2]),
    .Q(cycle[2]),
    .CLK(clknet_3_1__leaf_clk_i_regs));
 sg13g2_dfrbpq_1 _234_ (.RESET_B(reset_n),
    .D(next_cycle[3]),
    .Q(cycle[3]),
    .CLK(clknet_3_1__leaf_clk_i_regs));
 sg13g2_dfrbpq_1 _235_ (.RESET_B(reset_n),
    .D(_000_),
    .Q(latch_enable),
    .CLK(clknet_3_3__leaf_clk_i_regs));
 sg13g2_dfrbpq_1 _236_ (.RESET_B(reset_n),
    .D(frame_end),
    .Q(valid),
    .CLK(clknet_3_7__leaf_clk_i_regs));
 sg13g2_dfrbpq_1 _237_ (.RESET_B(reset_n),
    .D(_002_),
    .Q(sel_hg),
    .CLK(net5));
 sg13g2_dfrbpq_1 _238_ (.RESET_B(reset_n),
    .D(_003_),
    .Q(sel_lg),
    .CLK(net4));
 sg13g2_dfrbpq_1 _239_ (.RESET_B(reset_n),
    .D(_001_),
    .Q(trk),
    .CLK(net2));
 sg13g2_tiehi _240_ (.L_HI(_096_));
 sg13g2_buf_4 clk_buf (.X(clk_i),
    .A(clk));
 sg13g2_buf_4 clkbuf_0_clk_i (.X(clknet_0_clk_i),
    .A(clk_i));
 sg13g2_buf_4 clkbuf_0_clk_i_regs (.X(clknet_0_clk_i_regs),
    .A(clk_i_regs));
 sg13g2_buf_4 clkbuf_1_0__f_clk_i (.X(clknet_1_0__leaf_clk_i),
    .A(clknet_0_clk_i));
 sg13g2_buf_4 clkbuf_3_0__f_clk_i_regs (.X(clknet_3_0__leaf_clk_i_regs),
    .A(clknet_0_clk_i_regs));
 sg13g2_buf_4 clkbuf_3_1__f_clk_i_regs (.X(clknet_3_1__leaf_clk_i_regs),
    .A(clknet_0_clk_i_regs));
 sg13g2_buf_4 clkbuf_3_2__f_clk_i_regs (.X(clknet_3_2__leaf_clk_i_regs),
    .A(clknet_0_clk_i_regs));
 sg13g2_buf_4 clkbuf_3_3__f_clk_i_regs (.X(clknet_3_3__leaf_clk_i_regs),
    .A(clknet_0_clk_i_regs));
 sg13g2_buf_4 clkbuf_3_4__f_clk_i_regs (.X(clknet_3_4__leaf_clk_i_regs),
    .A(clknet_0_clk_i_regs));
 sg13g2_buf_4 clkbuf_3_5__f_clk_i_regs (.X(clknet_3_5__leaf_clk_i_regs),
    .A(clknet_0_clk_i_regs));
 sg13g2_buf_4 clkbuf_3_6__f_clk_i_regs (.X(clknet_3_6__leaf_clk_i_regs),
    .A(clknet_0_clk_i_regs));
 sg13g2_buf_4 clkbuf_3_7__f_clk_i_regs (.X(clknet_3_7__leaf_clk_i_regs),
    .A(clknet_0_clk_i_regs));
 sg13g2_buf_4 clkbuf_regs_0_clk (.X(clk_i_regs),
    .A(clk_i));
 sg13g2_buf_1 clkload0 (.A(clknet_3_2__leaf_clk_i_regs));
 sg13g2_buf_1 clkload1 (.A(clknet_3_3__leaf_clk_i_regs));
 sg13g2_inv_1 clkload2 (.A(clknet_3_7__leaf_clk_i_regs));
 sg13g2_buf_1 cmp_buf (.A(cmp),
    .X(cmp_i));
 sg13g2_lgcp_1 latch_gate (.GATE(latch_enable),
    .CLK(gate_clock),
    .GCLK(latch));
 sg13g2_dfrbpq_1 reset_sync1 (.RESET_B(rst_n_i),
    .D(_096_),
    .Q(reset_meta),
    .CLK(clknet_3_5__leaf_clk_i_regs));
 sg13g2_dfrbpq_1 reset_sync2 (.RESET_B(rst_n_i),
    .D(reset_meta),
    .Q(reset_n),
    .CLK(clknet_3_5__leaf_clk_i_regs));
 sg13g2_buf_1 rng_buf (.A(rng),
    .X(rng_i));
 sg13g2_buf_1 rst_n_buf (.A(rst_n),
    .X(rst_n_i));
 sg13g2_buf_1 start_buf (.A(start),
    .X(start_i));
 sg13g2_dfrbp_1 ts_reg (.RESET_B(reset_n),
    .D(ts_n_next),
    .Q(ts_n),
    .Q_N(ts),
    .CLK(net1));
endmodule

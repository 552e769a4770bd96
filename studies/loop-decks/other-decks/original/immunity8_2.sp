* sg13g2_dfrbp_1 immunity at nominal: 8 glitches, RESET_B clk0_q1 CLK=0 D=0 RESET_B=1 down 0.12 ns 1.0078 V to RESET_B clk0_q1 CLK=0 D=0 RESET_B=1 down 0.25 ns 0.7828 V
.lib cornerMOSlv.lib mos_tt
.include cell.sp
.temp 25
.option num_threads=1
* Iteration limits, as in the timing decks
.option itl1=100 itl2=50 itl4=10
* Breakpoints closer than 10 fs are merged, as in the timing decks
.option minbreak=1e-14
* The glitch corners are breakpoints, and the local truncation error sets the step between them.
* The cap scales with the narrowest glitch of the deck.
.option reltol=1e-3 trtol=1
.param vdd=1.2

vdd vdd 0 1.2
vss vss 0 0

* drivers: every input at the level of its case, the glitched pin a trapezoid from its held level
* whose width is taken at half height and whose edges each last a quarter of the width
vclk_0 clk_0 0 0.000000e0
vd_0 d_0 0 0.000000e0
vreset_b_0 reset_b_0 0 pwl(0.000000e0 1.200000e0 2.000000e-10 1.200000e0 2.300000e-10 1.921875e-1
+ 3.200000e-10 1.921875e-1 3.500000e-10 1.200000e0)
vclk_1 clk_1 0 1.200000e0
vd_1 d_1 0 0.000000e0
vreset_b_1 reset_b_1 0 pwl(0.000000e0 1.200000e0 2.000000e-10 1.200000e0 2.300000e-10 9.843750e-2
+ 3.200000e-10 9.843750e-2 3.500000e-10 1.200000e0)
vclk_2 clk_2 0 pwl(0.000000e0 1.200000e0 2.000000e-10 1.200000e0 2.325000e-10 1.406250e-2
+ 3.300000e-10 1.406250e-2 3.625000e-10 1.200000e0)
vd_2 d_2 0 0.000000e0
vreset_b_2 reset_b_2 0 1.200000e0
vclk_3 clk_3 0 pwl(0.000000e0 0.000000e0 2.000000e-10 0.000000e0 2.625000e-10 7.734375e-1
+ 4.500000e-10 7.734375e-1 5.125000e-10 0.000000e0)
vd_3 d_3 0 1.200000e0
vreset_b_3 reset_b_3 0 1.200000e0
vclk_4 clk_4 0 pwl(0.000000e0 0.000000e0 2.000000e-10 0.000000e0 2.625000e-10 7.265625e-1
+ 4.500000e-10 7.265625e-1 5.125000e-10 0.000000e0)
vd_4 d_4 0 0.000000e0
vreset_b_4 reset_b_4 0 1.200000e0
vclk_5 clk_5 0 pwl(0.000000e0 1.200000e0 2.000000e-10 1.200000e0 2.625000e-10 4.359375e-1
+ 4.500000e-10 4.359375e-1 5.125000e-10 1.200000e0)
vd_5 d_5 0 1.200000e0
vreset_b_5 reset_b_5 0 1.200000e0
vclk_6 clk_6 0 pwl(0.000000e0 1.200000e0 2.000000e-10 1.200000e0 2.625000e-10 4.265625e-1
+ 4.500000e-10 4.265625e-1 5.125000e-10 1.200000e0)
vd_6 d_6 0 0.000000e0
vreset_b_6 reset_b_6 0 1.200000e0
vclk_7 clk_7 0 0.000000e0
vd_7 d_7 0 0.000000e0
vreset_b_7 reset_b_7 0 pwl(0.000000e0 1.200000e0 2.000000e-10 1.200000e0 2.625000e-10 4.171875e-1
+ 4.500000e-10 4.171875e-1 5.125000e-10 1.200000e0)

* cell instances, one for each glitch, the observed output unloaded
x0 q_0 q_n_0 clk_0 d_0 reset_b_0 vdd vss sg13g2_dfrbp_1
x1 q_1 q_n_1 clk_1 d_1 reset_b_1 vdd vss sg13g2_dfrbp_1
x2 q_2 q_n_2 clk_2 d_2 reset_b_2 vdd vss sg13g2_dfrbp_1
x3 q_3 q_n_3 clk_3 d_3 reset_b_3 vdd vss sg13g2_dfrbp_1
x4 q_4 q_n_4 clk_4 d_4 reset_b_4 vdd vss sg13g2_dfrbp_1
x5 q_5 q_n_5 clk_5 d_5 reset_b_5 vdd vss sg13g2_dfrbp_1
x6 q_6 q_n_6 clk_6 d_6 reset_b_6 vdd vss sg13g2_dfrbp_1
x7 q_7 q_n_7 clk_7 d_7 reset_b_7 vdd vss sg13g2_dfrbp_1

* held states: every storage node is held while the operating point is found and released at
* time zero
.ic v(x0.net2)=0.000000e0 v(x0.net4)=0.000000e0 v(x0.net5)=1.200000e0 v(x0.net6)=1.200000e0
+ v(x1.net2)=0.000000e0 v(x1.net4)=1.200000e0 v(x1.net5)=1.200000e0 v(x1.net6)=0.000000e0
+ v(x2.net2)=0.000000e0 v(x2.net4)=1.200000e0 v(x2.net5)=1.200000e0 v(x2.net6)=0.000000e0
+ v(x3.net2)=1.200000e0 v(x3.net4)=1.200000e0 v(x3.net5)=0.000000e0 v(x3.net6)=0.000000e0
+ v(x4.net2)=0.000000e0 v(x4.net4)=0.000000e0 v(x4.net5)=1.200000e0 v(x4.net6)=1.200000e0
+ v(x5.net2)=1.200000e0 v(x5.net4)=0.000000e0 v(x5.net5)=0.000000e0 v(x5.net6)=1.200000e0
+ v(x6.net2)=0.000000e0 v(x6.net4)=1.200000e0 v(x6.net5)=1.200000e0 v(x6.net6)=0.000000e0
+ v(x7.net2)=0.000000e0 v(x7.net4)=0.000000e0 v(x7.net5)=1.200000e0 v(x7.net6)=1.200000e0

.tran 1.000000e-12 3.013500e-9 0 1.200000e-11

.meas tran lvl0_0 find v(q_0) at=2.000000e-10
.meas tran lvl0_1 find v(q_n_0) at=2.000000e-10
.meas tran lvl0_2 find v(x0.net2) at=2.000000e-10
.meas tran lvl0_3 find v(x0.net4) at=2.000000e-10
.meas tran lvl0_4 find v(x0.net5) at=2.000000e-10
.meas tran lvl0_5 find v(x0.net6) at=2.000000e-10
.meas tran end0 find v(q_0) at=2.590000e-9
.meas tran lvl1_0 find v(q_1) at=2.000000e-10
.meas tran lvl1_1 find v(q_n_1) at=2.000000e-10
.meas tran lvl1_2 find v(x1.net2) at=2.000000e-10
.meas tran lvl1_3 find v(x1.net4) at=2.000000e-10
.meas tran lvl1_4 find v(x1.net5) at=2.000000e-10
.meas tran lvl1_5 find v(x1.net6) at=2.000000e-10
.meas tran end1 find v(q_1) at=2.590000e-9
.meas tran lvl2_0 find v(q_2) at=2.000000e-10
.meas tran lvl2_1 find v(q_n_2) at=2.000000e-10
.meas tran lvl2_2 find v(x2.net2) at=2.000000e-10
.meas tran lvl2_3 find v(x2.net4) at=2.000000e-10
.meas tran lvl2_4 find v(x2.net5) at=2.000000e-10
.meas tran lvl2_5 find v(x2.net6) at=2.000000e-10
.meas tran end2 find v(q_2) at=2.622500e-9
.meas tran lvl3_0 find v(q_3) at=2.000000e-10
.meas tran lvl3_1 find v(q_n_3) at=2.000000e-10
.meas tran lvl3_2 find v(x3.net2) at=2.000000e-10
.meas tran lvl3_3 find v(x3.net4) at=2.000000e-10
.meas tran lvl3_4 find v(x3.net5) at=2.000000e-10
.meas tran lvl3_5 find v(x3.net6) at=2.000000e-10
.meas tran end3 find v(q_3) at=3.012500e-9
.meas tran lvl4_0 find v(q_4) at=2.000000e-10
.meas tran lvl4_1 find v(q_n_4) at=2.000000e-10
.meas tran lvl4_2 find v(x4.net2) at=2.000000e-10
.meas tran lvl4_3 find v(x4.net4) at=2.000000e-10
.meas tran lvl4_4 find v(x4.net5) at=2.000000e-10
.meas tran lvl4_5 find v(x4.net6) at=2.000000e-10
.meas tran end4 find v(q_4) at=3.012500e-9
.meas tran lvl5_0 find v(q_5) at=2.000000e-10
.meas tran lvl5_1 find v(q_n_5) at=2.000000e-10
.meas tran lvl5_2 find v(x5.net2) at=2.000000e-10
.meas tran lvl5_3 find v(x5.net4) at=2.000000e-10
.meas tran lvl5_4 find v(x5.net5) at=2.000000e-10
.meas tran lvl5_5 find v(x5.net6) at=2.000000e-10
.meas tran end5 find v(q_5) at=3.012500e-9
.meas tran lvl6_0 find v(q_6) at=2.000000e-10
.meas tran lvl6_1 find v(q_n_6) at=2.000000e-10
.meas tran lvl6_2 find v(x6.net2) at=2.000000e-10
.meas tran lvl6_3 find v(x6.net4) at=2.000000e-10
.meas tran lvl6_4 find v(x6.net5) at=2.000000e-10
.meas tran lvl6_5 find v(x6.net6) at=2.000000e-10
.meas tran end6 find v(q_6) at=3.012500e-9
.meas tran lvl7_0 find v(q_7) at=2.000000e-10
.meas tran lvl7_1 find v(q_n_7) at=2.000000e-10
.meas tran lvl7_2 find v(x7.net2) at=2.000000e-10
.meas tran lvl7_3 find v(x7.net4) at=2.000000e-10
.meas tran lvl7_4 find v(x7.net5) at=2.000000e-10
.meas tran lvl7_5 find v(x7.net6) at=2.000000e-10
.meas tran end7 find v(q_7) at=3.012500e-9
.end

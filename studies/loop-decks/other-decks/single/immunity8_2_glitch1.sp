* sg13g2_dfrbp_1 immunity at nominal: glitch 1 of immunity8_2 alone, width 0.12 ns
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
vclk_1 clk_1 0 1.200000e0
vd_1 d_1 0 0.000000e0
vreset_b_1 reset_b_1 0 pwl(0.000000e0 1.200000e0 2.000000e-10 1.200000e0 2.300000e-10 9.843750e-2
+ 3.200000e-10 9.843750e-2 3.500000e-10 1.200000e0)

* cell instances, one for each glitch, the observed output unloaded
x1 q_1 q_n_1 clk_1 d_1 reset_b_1 vdd vss sg13g2_dfrbp_1

* held states: every storage node is held while the operating point is found and released at
* time zero
.ic v(x1.net2)=0.000000e0 v(x1.net4)=1.200000e0 v(x1.net5)=1.200000e0 v(x1.net6)=0.000000e0

.tran 1.000000e-12 2.591000e-09 0 1.200000e-11

.meas tran lvl1_0 find v(q_1) at=2.000000e-10
.meas tran lvl1_1 find v(q_n_1) at=2.000000e-10
.meas tran lvl1_2 find v(x1.net2) at=2.000000e-10
.meas tran lvl1_3 find v(x1.net4) at=2.000000e-10
.meas tran lvl1_4 find v(x1.net5) at=2.000000e-10
.meas tran lvl1_5 find v(x1.net6) at=2.000000e-10
.meas tran end1 find v(q_1) at=2.590000e-9
.end

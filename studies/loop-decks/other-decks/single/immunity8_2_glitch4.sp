* sg13g2_dfrbp_1 immunity at nominal: glitch 4 of immunity8_2 alone, width 0.25 ns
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
vclk_4 clk_4 0 pwl(0.000000e0 0.000000e0 2.000000e-10 0.000000e0 2.625000e-10 7.265625e-1
+ 4.500000e-10 7.265625e-1 5.125000e-10 0.000000e0)
vd_4 d_4 0 0.000000e0
vreset_b_4 reset_b_4 0 1.200000e0

* cell instances, one for each glitch, the observed output unloaded
x4 q_4 q_n_4 clk_4 d_4 reset_b_4 vdd vss sg13g2_dfrbp_1

* held states: every storage node is held while the operating point is found and released at
* time zero
.ic v(x4.net2)=0.000000e0 v(x4.net4)=0.000000e0 v(x4.net5)=1.200000e0 v(x4.net6)=1.200000e0

.tran 1.000000e-12 3.013500e-09 0 2.500000e-11

.meas tran lvl4_0 find v(q_4) at=2.000000e-10
.meas tran lvl4_1 find v(q_n_4) at=2.000000e-10
.meas tran lvl4_2 find v(x4.net2) at=2.000000e-10
.meas tran lvl4_3 find v(x4.net4) at=2.000000e-10
.meas tran lvl4_4 find v(x4.net5) at=2.000000e-10
.meas tran lvl4_5 find v(x4.net6) at=2.000000e-10
.meas tran end4 find v(q_4) at=3.012500e-9
.end

* sg13g2_dfrbp_1 immunity at nominal: glitch 5 of immunity8_2 alone, width 0.25 ns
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
vclk_5 clk_5 0 pwl(0.000000e0 1.200000e0 2.000000e-10 1.200000e0 2.625000e-10 4.359375e-1
+ 4.500000e-10 4.359375e-1 5.125000e-10 1.200000e0)
vd_5 d_5 0 1.200000e0
vreset_b_5 reset_b_5 0 1.200000e0

* cell instances, one for each glitch, the observed output unloaded
x5 q_5 q_n_5 clk_5 d_5 reset_b_5 vdd vss sg13g2_dfrbp_1

* held states: every storage node is held while the operating point is found and released at
* time zero
.ic v(x5.net2)=1.200000e0 v(x5.net4)=0.000000e0 v(x5.net5)=0.000000e0 v(x5.net6)=1.200000e0

.tran 1.000000e-12 3.013500e-09 0 2.500000e-11

.meas tran lvl5_0 find v(q_5) at=2.000000e-10
.meas tran lvl5_1 find v(q_n_5) at=2.000000e-10
.meas tran lvl5_2 find v(x5.net2) at=2.000000e-10
.meas tran lvl5_3 find v(x5.net4) at=2.000000e-10
.meas tran lvl5_4 find v(x5.net5) at=2.000000e-10
.meas tran lvl5_5 find v(x5.net6) at=2.000000e-10
.meas tran end5 find v(q_5) at=3.012500e-9
.end

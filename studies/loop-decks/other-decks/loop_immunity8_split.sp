* sg13g2_dfrbp_1 immunity loop at nominal: the eight glitches of one deck on one instance
.lib cornerMOSlv.lib mos_tt
.include cell.sp
.temp 25
.option num_threads=1
* Iteration limits, as in the timing decks
.option itl1=100 itl2=50 itl4=10
* Breakpoints closer than 10 fs are merged, as in the timing decks
.option minbreak=1e-14
* The glitch corners are breakpoints, and the local truncation error sets the step between them.
* The cap scales with the width of each point's glitch.
.option reltol=1e-3 trtol=1
.param vdd=1.2
* held state of the running point, changed with alterparam and reset
.param held_0=0 held_1=0 held_2=1.200000e+00 held_3=1.200000e+00

vdd vdd 0 1.2
vss vss 0 0

* drivers: every input at the level of its case, the glitched pin a trapezoid from its held level
* whose width is taken at half height and whose edges each last a quarter of the width
vclk_0 clk_0 0 pwl(0 0 2.591000e-09 0)
vd_0 d_0 0 0
vreset_b_0 reset_b_0 0 pwl(0 1.200000e+00 2.000000e-10 1.200000e+00 2.300000e-10 1.921875e-01
+ 3.200000e-10 1.921875e-01 3.500000e-10 1.200000e+00)

* one cell instance that takes every glitch in turn, the observed output unloaded
x0 q_0 q_n_0 clk_0 d_0 reset_b_0 vdd vss sg13g2_dfrbp_1

* held states: every storage node is held while the operating point is found and released at
* time zero
.ic v(x0.net2)={held_0} v(x0.net4)={held_1} v(x0.net5)={held_2} v(x0.net6)={held_3}



.control
echo occn-point 1
alter @vclk_0[pwl] = [ 0 0 2.591000e-09 0 ]
alter @vd_0[dc] = 0
alter @vreset_b_0[pwl] = [ 0 1.200000e+00 2.000000e-10 1.200000e+00 2.300000e-10 1.921875e-01 3.200000e-10 1.921875e-01 3.500000e-10 1.200000e+00 ]
tran 1.000000e-12 2.591000e-09 0 1.200000e-11
meas tran lvl0_0 find v(q_0) at=2.000000e-10
meas tran lvl0_1 find v(q_n_0) at=2.000000e-10
meas tran lvl0_2 find v(x0.net2) at=2.000000e-10
meas tran lvl0_3 find v(x0.net4) at=2.000000e-10
meas tran lvl0_4 find v(x0.net5) at=2.000000e-10
meas tran lvl0_5 find v(x0.net6) at=2.000000e-10
meas tran end0 find v(q_0) at=2.590000e-9
echo occn-point 2
alter @vclk_0[pwl] = [ 0 0 2.000000e-10 0 2.625000e-10 7.265625e-01 4.500000e-10 7.265625e-01 5.125000e-10 0 ]
alter @vd_0[dc] = 0
alter @vreset_b_0[pwl] = [ 0 1.200000e+00 3.013500e-09 1.200000e+00 ]
tran 1.000000e-12 3.013500e-09 0 2.500000e-11
meas tran lvl4_0 find v(q_0) at=2.000000e-10
meas tran lvl4_1 find v(q_n_0) at=2.000000e-10
meas tran lvl4_2 find v(x0.net2) at=2.000000e-10
meas tran lvl4_3 find v(x0.net4) at=2.000000e-10
meas tran lvl4_4 find v(x0.net5) at=2.000000e-10
meas tran lvl4_5 find v(x0.net6) at=2.000000e-10
meas tran end4 find v(q_0) at=3.012500e-9
echo occn-point 3
alter @vclk_0[pwl] = [ 0 0 3.013500e-09 0 ]
alter @vd_0[dc] = 0
alter @vreset_b_0[pwl] = [ 0 1.200000e+00 2.000000e-10 1.200000e+00 2.625000e-10 4.171875e-01 4.500000e-10 4.171875e-01 5.125000e-10 1.200000e+00 ]
tran 1.000000e-12 3.013500e-09 0 2.500000e-11
meas tran lvl7_0 find v(q_0) at=2.000000e-10
meas tran lvl7_1 find v(q_n_0) at=2.000000e-10
meas tran lvl7_2 find v(x0.net2) at=2.000000e-10
meas tran lvl7_3 find v(x0.net4) at=2.000000e-10
meas tran lvl7_4 find v(x0.net5) at=2.000000e-10
meas tran lvl7_5 find v(x0.net6) at=2.000000e-10
meas tran end7 find v(q_0) at=3.012500e-9
echo occn-point 4
alterparam held_0=0
alterparam held_1=1.200000e+00
alterparam held_2=1.200000e+00
alterparam held_3=0
reset
alter @vclk_0[pwl] = [ 0 1.200000e+00 2.591000e-09 1.200000e+00 ]
alter @vd_0[dc] = 0
alter @vreset_b_0[pwl] = [ 0 1.200000e+00 2.000000e-10 1.200000e+00 2.300000e-10 9.843750e-02 3.200000e-10 9.843750e-02 3.500000e-10 1.200000e+00 ]
tran 1.000000e-12 2.591000e-09 0 1.200000e-11
meas tran lvl1_0 find v(q_0) at=2.000000e-10
meas tran lvl1_1 find v(q_n_0) at=2.000000e-10
meas tran lvl1_2 find v(x0.net2) at=2.000000e-10
meas tran lvl1_3 find v(x0.net4) at=2.000000e-10
meas tran lvl1_4 find v(x0.net5) at=2.000000e-10
meas tran lvl1_5 find v(x0.net6) at=2.000000e-10
meas tran end1 find v(q_0) at=2.590000e-9
echo occn-point 5
alter @vclk_0[pwl] = [ 0 1.200000e+00 2.000000e-10 1.200000e+00 2.325000e-10 1.406250e-02 3.300000e-10 1.406250e-02 3.625000e-10 1.200000e+00 ]
alter @vd_0[dc] = 0
alter @vreset_b_0[pwl] = [ 0 1.200000e+00 2.623500e-09 1.200000e+00 ]
tran 1.000000e-12 2.623500e-09 0 1.300000e-11
meas tran lvl2_0 find v(q_0) at=2.000000e-10
meas tran lvl2_1 find v(q_n_0) at=2.000000e-10
meas tran lvl2_2 find v(x0.net2) at=2.000000e-10
meas tran lvl2_3 find v(x0.net4) at=2.000000e-10
meas tran lvl2_4 find v(x0.net5) at=2.000000e-10
meas tran lvl2_5 find v(x0.net6) at=2.000000e-10
meas tran end2 find v(q_0) at=2.622500e-9
echo occn-point 6
alter @vclk_0[pwl] = [ 0 1.200000e+00 2.000000e-10 1.200000e+00 2.625000e-10 4.265625e-01 4.500000e-10 4.265625e-01 5.125000e-10 1.200000e+00 ]
alter @vd_0[dc] = 0
alter @vreset_b_0[pwl] = [ 0 1.200000e+00 3.013500e-09 1.200000e+00 ]
tran 1.000000e-12 3.013500e-09 0 2.500000e-11
meas tran lvl6_0 find v(q_0) at=2.000000e-10
meas tran lvl6_1 find v(q_n_0) at=2.000000e-10
meas tran lvl6_2 find v(x0.net2) at=2.000000e-10
meas tran lvl6_3 find v(x0.net4) at=2.000000e-10
meas tran lvl6_4 find v(x0.net5) at=2.000000e-10
meas tran lvl6_5 find v(x0.net6) at=2.000000e-10
meas tran end6 find v(q_0) at=3.012500e-9
echo occn-point 7
alterparam held_0=1.200000e+00
alterparam held_1=0
alterparam held_2=0
alterparam held_3=1.200000e+00
reset
alter @vclk_0[pwl] = [ 0 1.200000e+00 2.000000e-10 1.200000e+00 2.625000e-10 4.359375e-01 4.500000e-10 4.359375e-01 5.125000e-10 1.200000e+00 ]
alter @vd_0[dc] = 1.200000e+00
alter @vreset_b_0[pwl] = [ 0 1.200000e+00 3.013500e-09 1.200000e+00 ]
tran 1.000000e-12 3.013500e-09 0 2.500000e-11
meas tran lvl5_0 find v(q_0) at=2.000000e-10
meas tran lvl5_1 find v(q_n_0) at=2.000000e-10
meas tran lvl5_2 find v(x0.net2) at=2.000000e-10
meas tran lvl5_3 find v(x0.net4) at=2.000000e-10
meas tran lvl5_4 find v(x0.net5) at=2.000000e-10
meas tran lvl5_5 find v(x0.net6) at=2.000000e-10
meas tran end5 find v(q_0) at=3.012500e-9
echo occn-point 8
alterparam held_0=1.200000e+00
alterparam held_1=1.200000e+00
alterparam held_2=0
alterparam held_3=0
reset
alter @vclk_0[pwl] = [ 0 0 2.000000e-10 0 2.625000e-10 7.734375e-01 4.500000e-10 7.734375e-01 5.125000e-10 0 ]
alter @vd_0[dc] = 1.200000e+00
alter @vreset_b_0[pwl] = [ 0 1.200000e+00 3.013500e-09 1.200000e+00 ]
tran 1.000000e-12 3.013500e-09 0 2.500000e-11
meas tran lvl3_0 find v(q_0) at=2.000000e-10
meas tran lvl3_1 find v(q_n_0) at=2.000000e-10
meas tran lvl3_2 find v(x0.net2) at=2.000000e-10
meas tran lvl3_3 find v(x0.net4) at=2.000000e-10
meas tran lvl3_4 find v(x0.net5) at=2.000000e-10
meas tran lvl3_5 find v(x0.net6) at=2.000000e-10
meas tran end3 find v(q_0) at=3.012500e-9
echo occn-end
quit
.endc
.end

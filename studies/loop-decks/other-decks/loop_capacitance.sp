* sg13g2_dfrbp_1 capacitance loop at nominal: six pins and edges
.lib cornerMOSlv.lib mos_tt
.include cell.sp
.temp 25
.option num_threads=1
* Iteration limits at ngspice's own values, for the operating point, each sweep point and each
* time point. They are written out so that a deck without a DC solution fails on a count of
* iterations whatever the defaults of the installed ngspice.
.option itl1=100 itl2=50 itl4=10
* Breakpoints closer than 10 fs are merged: ngspice otherwise stalls with a step of 1e-23 s
* at some ramp corners that sit a rounding error apart from an internal breakpoint.
.option minbreak=1e-14
* Step control: every edge starts from its held state, so the local truncation error sets the
* step, with a charge tolerance of 0.1 V on the load and a 50 ps cap. These settings keep every
* delay and transition of studies/step-settings within its bound at fewer iterations than a fixed
* charge tolerance.
.option reltol=1e-3 trtol=0.2 chgtol=1.000000e-16
* the charge integral ends at the end of the ramp
.param vdd=1.2
* held state of the running point, changed with alterparam and reset
.param held_0=1.200000e+00 held_1=1.200000e+00 held_2=0 held_3=0 held_4=1.200000e+00
+ held_5=1.200000e+00 held_6=0 held_7=0

vdd vdd 0 1.2
vss vss 0 0

* drivers: each edge's inputs at the levels of its held state, the moving pin a straight ramp
* whose 20-80 % time is the slew
vclk_e0 clk_e0 0 pwl(0 0 2.000000e-10 0 4.745000e-10 6.000000e-01 7.490000e-10 1.200000e+00)
vd_e0 d_e0 0 pwl(0 1.200000e+00 1.259000e-09 1.200000e+00)
vreset_b_e0 reset_b_e0 0 pwl(0 1.200000e+00 1.259000e-09 1.200000e+00)

* cell instances: one for each output of each edge, that output loaded alone
xe0_0 q_e0_0 q_n_e0_0 clk_e0 d_e0 reset_b_e0 vdd vss sg13g2_dfrbp_1
cload_e0_0 q_e0_0 0 1.000000e-3p
xe0_1 q_e0_1 q_n_e0_1 clk_e0 d_e0 reset_b_e0 vdd vss sg13g2_dfrbp_1
cload_e0_1 q_n_e0_1 0 1.000000e-3p

* held states: every storage node is held while the operating point is found and released at
* time zero
.ic v(xe0_0.net2)={held_0} v(xe0_0.net4)={held_1} v(xe0_0.net5)={held_2} v(xe0_0.net6)={held_3}
+ v(xe0_1.net2)={held_4} v(xe0_1.net4)={held_5} v(xe0_1.net5)={held_6} v(xe0_1.net6)={held_7}



.control
echo occn-point 1
alter @vclk_e0[pwl] = [ 0 0 2.000000e-10 0 4.745000e-10 6.000000e-01 7.490000e-10 1.200000e+00 ]
alter @vd_e0[pwl] = [ 0 1.200000e+00 1.259000e-09 1.200000e+00 ]
alter @vreset_b_e0[pwl] = [ 0 1.200000e+00 1.259000e-09 1.200000e+00 ]
tran 1.000000e-12 1.259000e-9 0 5.000000e-11
meas tran lvl_e0_0_0 find v(q_e0_0) at=2.000000e-10
meas tran lvl_e0_0_1 find v(q_n_e0_0) at=2.000000e-10
meas tran lvl_e0_0_2 find v(xe0_0.net2) at=2.000000e-10
meas tran lvl_e0_0_3 find v(xe0_0.net4) at=2.000000e-10
meas tran lvl_e0_0_4 find v(xe0_0.net5) at=2.000000e-10
meas tran lvl_e0_0_5 find v(xe0_0.net6) at=2.000000e-10
meas tran lvl_e0_1_0 find v(q_e0_1) at=2.000000e-10
meas tran lvl_e0_1_1 find v(q_n_e0_1) at=2.000000e-10
meas tran lvl_e0_1_2 find v(xe0_1.net2) at=2.000000e-10
meas tran lvl_e0_1_3 find v(xe0_1.net4) at=2.000000e-10
meas tran lvl_e0_1_4 find v(xe0_1.net5) at=2.000000e-10
meas tran lvl_e0_1_5 find v(xe0_1.net6) at=2.000000e-10
meas tran chg_e0 integ i(vclk_e0) from=2.000000e-10 to=7.490000e-10
meas tran chg_a0 integ i(vclk_e0) from=2.000000e-10 to=4.745000e-10
meas tran chg_b0 integ i(vclk_e0) from=4.745000e-10 to=7.490000e-10
echo occn-point 2
alterparam held_0=1.200000e+00
alterparam held_1=0
alterparam held_2=0
alterparam held_3=1.200000e+00
alterparam held_4=1.200000e+00
alterparam held_5=0
alterparam held_6=0
alterparam held_7=1.200000e+00
reset
alter @vclk_e0[pwl] = [ 0 1.200000e+00 2.000000e-10 1.200000e+00 4.745000e-10 6.000000e-01 7.490000e-10 0 ]
alter @vd_e0[pwl] = [ 0 1.200000e+00 1.259000e-09 1.200000e+00 ]
alter @vreset_b_e0[pwl] = [ 0 1.200000e+00 1.259000e-09 1.200000e+00 ]
tran 1.000000e-12 1.259000e-9 0 5.000000e-11
meas tran lvl_e0_0_0 find v(q_e0_0) at=2.000000e-10
meas tran lvl_e0_0_1 find v(q_n_e0_0) at=2.000000e-10
meas tran lvl_e0_0_2 find v(xe0_0.net2) at=2.000000e-10
meas tran lvl_e0_0_3 find v(xe0_0.net4) at=2.000000e-10
meas tran lvl_e0_0_4 find v(xe0_0.net5) at=2.000000e-10
meas tran lvl_e0_0_5 find v(xe0_0.net6) at=2.000000e-10
meas tran lvl_e0_1_0 find v(q_e0_1) at=2.000000e-10
meas tran lvl_e0_1_1 find v(q_n_e0_1) at=2.000000e-10
meas tran lvl_e0_1_2 find v(xe0_1.net2) at=2.000000e-10
meas tran lvl_e0_1_3 find v(xe0_1.net4) at=2.000000e-10
meas tran lvl_e0_1_4 find v(xe0_1.net5) at=2.000000e-10
meas tran lvl_e0_1_5 find v(xe0_1.net6) at=2.000000e-10
meas tran chg_e0 integ i(vclk_e0) from=2.000000e-10 to=7.490000e-10
meas tran chg_a0 integ i(vclk_e0) from=2.000000e-10 to=4.745000e-10
meas tran chg_b0 integ i(vclk_e0) from=4.745000e-10 to=7.490000e-10
echo occn-point 3
alter @vclk_e0[pwl] = [ 0 0 1.259000e-09 0 ]
alter @vd_e0[pwl] = [ 0 0 2.000000e-10 0 4.745000e-10 6.000000e-01 7.490000e-10 1.200000e+00 ]
alter @vreset_b_e0[pwl] = [ 0 1.200000e+00 1.259000e-09 1.200000e+00 ]
tran 1.000000e-12 1.259000e-9 0 5.000000e-11
meas tran lvl_e0_0_0 find v(q_e0_0) at=2.000000e-10
meas tran lvl_e0_0_1 find v(q_n_e0_0) at=2.000000e-10
meas tran lvl_e0_0_2 find v(xe0_0.net2) at=2.000000e-10
meas tran lvl_e0_0_3 find v(xe0_0.net4) at=2.000000e-10
meas tran lvl_e0_0_4 find v(xe0_0.net5) at=2.000000e-10
meas tran lvl_e0_0_5 find v(xe0_0.net6) at=2.000000e-10
meas tran lvl_e0_1_0 find v(q_e0_1) at=2.000000e-10
meas tran lvl_e0_1_1 find v(q_n_e0_1) at=2.000000e-10
meas tran lvl_e0_1_2 find v(xe0_1.net2) at=2.000000e-10
meas tran lvl_e0_1_3 find v(xe0_1.net4) at=2.000000e-10
meas tran lvl_e0_1_4 find v(xe0_1.net5) at=2.000000e-10
meas tran lvl_e0_1_5 find v(xe0_1.net6) at=2.000000e-10
meas tran chg_e0 integ i(vd_e0) from=2.000000e-10 to=7.490000e-10
meas tran chg_a0 integ i(vd_e0) from=2.000000e-10 to=4.745000e-10
meas tran chg_b0 integ i(vd_e0) from=4.745000e-10 to=7.490000e-10
echo occn-point 4
alterparam held_0=0
alterparam held_1=1.200000e+00
alterparam held_2=1.200000e+00
alterparam held_3=0
alterparam held_4=0
alterparam held_5=1.200000e+00
alterparam held_6=1.200000e+00
alterparam held_7=0
reset
alter @vclk_e0[pwl] = [ 0 0 1.259000e-09 0 ]
alter @vd_e0[pwl] = [ 0 1.200000e+00 2.000000e-10 1.200000e+00 4.745000e-10 6.000000e-01 7.490000e-10 0 ]
alter @vreset_b_e0[pwl] = [ 0 1.200000e+00 1.259000e-09 1.200000e+00 ]
tran 1.000000e-12 1.259000e-9 0 5.000000e-11
meas tran lvl_e0_0_0 find v(q_e0_0) at=2.000000e-10
meas tran lvl_e0_0_1 find v(q_n_e0_0) at=2.000000e-10
meas tran lvl_e0_0_2 find v(xe0_0.net2) at=2.000000e-10
meas tran lvl_e0_0_3 find v(xe0_0.net4) at=2.000000e-10
meas tran lvl_e0_0_4 find v(xe0_0.net5) at=2.000000e-10
meas tran lvl_e0_0_5 find v(xe0_0.net6) at=2.000000e-10
meas tran lvl_e0_1_0 find v(q_e0_1) at=2.000000e-10
meas tran lvl_e0_1_1 find v(q_n_e0_1) at=2.000000e-10
meas tran lvl_e0_1_2 find v(xe0_1.net2) at=2.000000e-10
meas tran lvl_e0_1_3 find v(xe0_1.net4) at=2.000000e-10
meas tran lvl_e0_1_4 find v(xe0_1.net5) at=2.000000e-10
meas tran lvl_e0_1_5 find v(xe0_1.net6) at=2.000000e-10
meas tran chg_e0 integ i(vd_e0) from=2.000000e-10 to=7.490000e-10
meas tran chg_a0 integ i(vd_e0) from=2.000000e-10 to=4.745000e-10
meas tran chg_b0 integ i(vd_e0) from=4.745000e-10 to=7.490000e-10
echo occn-point 5
alterparam held_0=1.200000e+00
alterparam held_1=0
alterparam held_2=0
alterparam held_3=1.200000e+00
alterparam held_4=1.200000e+00
alterparam held_5=0
alterparam held_6=0
alterparam held_7=1.200000e+00
reset
alter @vclk_e0[pwl] = [ 0 0 1.259000e-09 0 ]
alter @vd_e0[pwl] = [ 0 1.200000e+00 1.259000e-09 1.200000e+00 ]
alter @vreset_b_e0[pwl] = [ 0 0 2.000000e-10 0 4.745000e-10 6.000000e-01 7.490000e-10 1.200000e+00 ]
tran 1.000000e-12 1.259000e-9 0 5.000000e-11
meas tran lvl_e0_0_0 find v(q_e0_0) at=2.000000e-10
meas tran lvl_e0_0_1 find v(q_n_e0_0) at=2.000000e-10
meas tran lvl_e0_0_2 find v(xe0_0.net2) at=2.000000e-10
meas tran lvl_e0_0_3 find v(xe0_0.net4) at=2.000000e-10
meas tran lvl_e0_0_4 find v(xe0_0.net5) at=2.000000e-10
meas tran lvl_e0_0_5 find v(xe0_0.net6) at=2.000000e-10
meas tran lvl_e0_1_0 find v(q_e0_1) at=2.000000e-10
meas tran lvl_e0_1_1 find v(q_n_e0_1) at=2.000000e-10
meas tran lvl_e0_1_2 find v(xe0_1.net2) at=2.000000e-10
meas tran lvl_e0_1_3 find v(xe0_1.net4) at=2.000000e-10
meas tran lvl_e0_1_4 find v(xe0_1.net5) at=2.000000e-10
meas tran lvl_e0_1_5 find v(xe0_1.net6) at=2.000000e-10
meas tran chg_e0 integ i(vreset_b_e0) from=2.000000e-10 to=7.490000e-10
meas tran chg_a0 integ i(vreset_b_e0) from=2.000000e-10 to=4.745000e-10
meas tran chg_b0 integ i(vreset_b_e0) from=4.745000e-10 to=7.490000e-10
echo occn-point 6
alterparam held_0=0
alterparam held_1=0
alterparam held_2=1.200000e+00
alterparam held_3=1.200000e+00
alterparam held_4=0
alterparam held_5=0
alterparam held_6=1.200000e+00
alterparam held_7=1.200000e+00
reset
alter @vclk_e0[pwl] = [ 0 0 1.259000e-09 0 ]
alter @vd_e0[pwl] = [ 0 0 1.259000e-09 0 ]
alter @vreset_b_e0[pwl] = [ 0 1.200000e+00 2.000000e-10 1.200000e+00 4.745000e-10 6.000000e-01 7.490000e-10 0 ]
tran 1.000000e-12 1.259000e-9 0 5.000000e-11
meas tran lvl_e0_0_0 find v(q_e0_0) at=2.000000e-10
meas tran lvl_e0_0_1 find v(q_n_e0_0) at=2.000000e-10
meas tran lvl_e0_0_2 find v(xe0_0.net2) at=2.000000e-10
meas tran lvl_e0_0_3 find v(xe0_0.net4) at=2.000000e-10
meas tran lvl_e0_0_4 find v(xe0_0.net5) at=2.000000e-10
meas tran lvl_e0_0_5 find v(xe0_0.net6) at=2.000000e-10
meas tran lvl_e0_1_0 find v(q_e0_1) at=2.000000e-10
meas tran lvl_e0_1_1 find v(q_n_e0_1) at=2.000000e-10
meas tran lvl_e0_1_2 find v(xe0_1.net2) at=2.000000e-10
meas tran lvl_e0_1_3 find v(xe0_1.net4) at=2.000000e-10
meas tran lvl_e0_1_4 find v(xe0_1.net5) at=2.000000e-10
meas tran lvl_e0_1_5 find v(xe0_1.net6) at=2.000000e-10
meas tran chg_e0 integ i(vreset_b_e0) from=2.000000e-10 to=7.490000e-10
meas tran chg_a0 integ i(vreset_b_e0) from=2.000000e-10 to=4.745000e-10
meas tran chg_b0 integ i(vreset_b_e0) from=4.745000e-10 to=7.490000e-10
echo occn-end
quit
.endc
.end

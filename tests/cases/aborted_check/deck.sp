* sg13g2_dfrbp_1 immunity check at fast: brackets deck 16, 8 glitches of 1.2599 to 1.2599 ns
* Recorded from a sample run at the fast corner whose grouping of check glitches differed from
* the full run; PDK_ROOT stands for the kit root and is replaced when the test runs it.
.lib cornerMOSlv.lib mos_ff
.include PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.temp -40
.option num_threads=1
* Breakpoints closer than 10 fs are merged, as in the timing decks
.option minbreak=1e-14
* ngspice's own iteration limits, written out so that a stuck operating point ends the run
.option itl1=100 itl2=50 itl4=10

vdd vdd 0 1.32
vss vss 0 0

* every input starts at 0 and steps through its held state's set-up sequence and the case's
* levels; the glitched pin then carries one trapezoid toward the other rail
vclk_0 clk_0 0 pwl(0.000000e0 0.000000e0 3.100000e-9 0.000000e0 3.150000e-9 1.320000e0 4.150000e-9
+ 1.320000e0 4.200000e-9 0.000000e0 6.250000e-9 0.000000e0 6.300000e-9 1.320000e0 1.140000e-8
+ 1.320000e0 1.171498e-8 6.938444e-1 1.265992e-8 6.938444e-1 1.297490e-8 1.320000e0 1.759474e-8
+ 1.320000e0)
vd_0 d_0 0 pwl(0.000000e0 0.000000e0 1.000000e-9 0.000000e0 1.050000e-9 1.320000e0 5.200000e-9
+ 1.320000e0 5.250000e-9 0.000000e0 7.300000e-9 0.000000e0 7.350000e-9 1.320000e0 1.759474e-8
+ 1.320000e0)
vreset_b_0 reset_b_0 0 pwl(0.000000e0 0.000000e0 2.050000e-9 0.000000e0 2.100000e-9 1.320000e0
+ 1.759474e-8 1.320000e0)
vclk_1 clk_1 0 pwl(0.000000e0 0.000000e0 3.100000e-9 0.000000e0 3.150000e-9 1.320000e0 4.150000e-9
+ 1.320000e0 4.200000e-9 0.000000e0 6.250000e-9 0.000000e0 6.300000e-9 1.320000e0 1.140000e-8
+ 1.320000e0 1.171498e-8 6.279333e-1 1.265992e-8 6.279333e-1 1.297490e-8 1.320000e0 1.759474e-8
+ 1.320000e0)
vd_1 d_1 0 pwl(0.000000e0 0.000000e0 1.000000e-9 0.000000e0 1.050000e-9 1.320000e0 5.200000e-9
+ 1.320000e0 5.250000e-9 0.000000e0 7.300000e-9 0.000000e0 7.350000e-9 1.320000e0 1.759474e-8
+ 1.320000e0)
vreset_b_1 reset_b_1 0 pwl(0.000000e0 0.000000e0 2.050000e-9 0.000000e0 2.100000e-9 1.320000e0
+ 1.759474e-8 1.320000e0)
vclk_2 clk_2 0 pwl(0.000000e0 0.000000e0 3.100000e-9 0.000000e0 3.150000e-9 1.320000e0 1.140000e-8
+ 1.320000e0 1.171498e-8 6.945914e-1 1.265992e-8 6.945914e-1 1.297490e-8 1.320000e0 1.759474e-8
+ 1.320000e0)
vd_2 d_2 0 pwl(0.000000e0 0.000000e0 1.000000e-9 0.000000e0 1.050000e-9 1.320000e0 4.150000e-9
+ 1.320000e0 4.200000e-9 0.000000e0 1.759474e-8 0.000000e0)
vreset_b_2 reset_b_2 0 pwl(0.000000e0 0.000000e0 2.050000e-9 0.000000e0 2.100000e-9 1.320000e0
+ 1.759474e-8 1.320000e0)
vclk_3 clk_3 0 pwl(0.000000e0 0.000000e0 3.100000e-9 0.000000e0 3.150000e-9 1.320000e0 1.140000e-8
+ 1.320000e0 1.171498e-8 6.287590e-1 1.265992e-8 6.287590e-1 1.297490e-8 1.320000e0 1.759474e-8
+ 1.320000e0)
vd_3 d_3 0 pwl(0.000000e0 0.000000e0 1.000000e-9 0.000000e0 1.050000e-9 1.320000e0 4.150000e-9
+ 1.320000e0 4.200000e-9 0.000000e0 1.759474e-8 0.000000e0)
vreset_b_3 reset_b_3 0 pwl(0.000000e0 0.000000e0 2.050000e-9 0.000000e0 2.100000e-9 1.320000e0
+ 1.759474e-8 1.320000e0)
vclk_4 clk_4 0 pwl(0.000000e0 0.000000e0 3.100000e-9 0.000000e0 3.150000e-9 1.320000e0 1.759474e-8
+ 1.320000e0)
vd_4 d_4 0 pwl(0.000000e0 0.000000e0 1.000000e-9 0.000000e0 1.050000e-9 1.320000e0 4.150000e-9
+ 1.320000e0 4.200000e-9 0.000000e0 1.140000e-8 0.000000e0 1.171498e-8 1.320000e0 1.265992e-8
+ 1.320000e0 1.297490e-8 0.000000e0 1.759474e-8 0.000000e0)
vreset_b_4 reset_b_4 0 pwl(0.000000e0 0.000000e0 2.050000e-9 0.000000e0 2.100000e-9 1.320000e0
+ 1.759474e-8 1.320000e0)
vclk_5 clk_5 0 pwl(0.000000e0 0.000000e0 3.100000e-9 0.000000e0 3.150000e-9 1.320000e0 1.759474e-8
+ 1.320000e0)
vd_5 d_5 0 pwl(0.000000e0 0.000000e0 1.000000e-9 0.000000e0 1.050000e-9 1.320000e0 1.140000e-8
+ 1.320000e0 1.171498e-8 0.000000e0 1.265992e-8 0.000000e0 1.297490e-8 1.320000e0 1.759474e-8
+ 1.320000e0)
vreset_b_5 reset_b_5 0 pwl(0.000000e0 0.000000e0 2.050000e-9 0.000000e0 2.100000e-9 1.320000e0
+ 1.759474e-8 1.320000e0)
vclk_6 clk_6 0 pwl(0.000000e0 0.000000e0 3.100000e-9 0.000000e0 3.150000e-9 1.320000e0 4.150000e-9
+ 1.320000e0 4.200000e-9 0.000000e0 6.250000e-9 0.000000e0 6.300000e-9 1.320000e0 7.300000e-9
+ 1.320000e0 7.350000e-9 0.000000e0 1.759474e-8 0.000000e0)
vd_6 d_6 0 pwl(0.000000e0 0.000000e0 1.000000e-9 0.000000e0 1.050000e-9 1.320000e0 5.200000e-9
+ 1.320000e0 5.250000e-9 0.000000e0 8.350000e-9 0.000000e0 8.400000e-9 1.320000e0 1.759474e-8
+ 1.320000e0)
vreset_b_6 reset_b_6 0 pwl(0.000000e0 0.000000e0 2.050000e-9 0.000000e0 2.100000e-9 1.320000e0
+ 1.140000e-8 1.320000e0 1.171498e-8 0.000000e0 1.265992e-8 0.000000e0 1.297490e-8 1.320000e0
+ 1.759474e-8 1.320000e0)
vclk_7 clk_7 0 pwl(0.000000e0 0.000000e0 3.100000e-9 0.000000e0 3.150000e-9 1.320000e0 4.150000e-9
+ 1.320000e0 4.200000e-9 0.000000e0 1.759474e-8 0.000000e0)
vd_7 d_7 0 pwl(0.000000e0 0.000000e0 1.000000e-9 0.000000e0 1.050000e-9 1.320000e0 5.200000e-9
+ 1.320000e0 5.250000e-9 0.000000e0 1.759474e-8 0.000000e0)
vreset_b_7 reset_b_7 0 pwl(0.000000e0 0.000000e0 2.050000e-9 0.000000e0 2.100000e-9 1.320000e0
+ 1.140000e-8 1.320000e0 1.171498e-8 6.724134e-1 1.265992e-8 6.724134e-1 1.297490e-8 1.320000e0
+ 1.759474e-8 1.320000e0)

* one instance for each glitch, with inputs of its own
x0 q_0 q_n_0 clk_0 d_0 reset_b_0 vdd vss sg13g2_dfrbp_1
x1 q_1 q_n_1 clk_1 d_1 reset_b_1 vdd vss sg13g2_dfrbp_1
x2 q_2 q_n_2 clk_2 d_2 reset_b_2 vdd vss sg13g2_dfrbp_1
x3 q_3 q_n_3 clk_3 d_3 reset_b_3 vdd vss sg13g2_dfrbp_1
x4 q_4 q_n_4 clk_4 d_4 reset_b_4 vdd vss sg13g2_dfrbp_1
x5 q_5 q_n_5 clk_5 d_5 reset_b_5 vdd vss sg13g2_dfrbp_1
x6 q_6 q_n_6 clk_6 d_6 reset_b_6 vdd vss sg13g2_dfrbp_1
x7 q_7 q_n_7 clk_7 d_7 reset_b_7 vdd vss sg13g2_dfrbp_1

.tran 1.259921e-10 1.759474e-8 0 1.259921e-10

.meas tran b0 find v(q_0) at=1.140000e-8
.meas tran e0 find v(q_0) at=1.749474e-8
.meas tran b1 find v(q_1) at=1.140000e-8
.meas tran e1 find v(q_1) at=1.749474e-8
.meas tran b2 find v(q_2) at=1.140000e-8
.meas tran e2 find v(q_2) at=1.749474e-8
.meas tran b3 find v(q_3) at=1.140000e-8
.meas tran e3 find v(q_3) at=1.749474e-8
.meas tran b4 find v(q_4) at=1.140000e-8
.meas tran e4 find v(q_4) at=1.749474e-8
.meas tran b5 find v(q_5) at=1.140000e-8
.meas tran e5 find v(q_5) at=1.749474e-8
.meas tran b6 find v(q_6) at=1.140000e-8
.meas tran e6 find v(q_6) at=1.749474e-8
.meas tran b7 find v(q_7) at=1.140000e-8
.meas tran e7 find v(q_7) at=1.749474e-8
.end

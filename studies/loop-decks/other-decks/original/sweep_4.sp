* sg13g2_dfrbp_1 threshold at nominal: CLK clk1_q1 CLK=1 D=0 RESET_B=1 swept from 1, loop net2=0 net4=1 net5=1 net6=0
.lib cornerMOSlv.lib mos_tt
.include cell.sp
.temp 25
.option num_threads=1
* Iteration limits, as in the timing decks
.option itl1=100 itl2=50 itl4=10
.param vdd=1.2

vdd vdd 0 1.2
vss vss 0 0

* held inputs
vd d 0 0
vreset_b reset_b 0 1.2

* swept pin: one instance half a step below the sweep value and one half a step above
vsweep sweep 0 1.200000e0
vbelow clk_below sweep -5.000000e-4
vabove clk_above sweep 5.000000e-4

* storage loops start in the held state; each instance's observed output is checked in the
* first step
x0 q_0 q_n_0 clk_below d reset_b vdd vss sg13g2_dfrbp_1
x1 q_1 q_n_1 clk_above d reset_b vdd vss sg13g2_dfrbp_1
.nodeset v(x0.net2)=0 v(x0.net4)=1.2 v(x0.net5)=1.2 v(x0.net6)=0
.nodeset v(x1.net2)=0 v(x1.net4)=1.2 v(x1.net5)=1.2 v(x1.net6)=0

* gain of each first-stage node across the two instances
bgain0 gain0 0 v=(v(x1.clkneg)-v(x0.clkneg))/1.000000e-3

.dc vsweep 1.200000e0 0.000000e0 -1.000000e-3

.meas dc gmin0 min v(gain0)
.meas dc first0 when v(gain0)=-1 cross=1
.meas dc last0 when v(gain0)=-1 cross=last
.meas dc start0 find v(q_0) at=1.199500e0
.meas dc end0 find v(q_0) at=5.000000e-4
.meas dc start1 find v(q_1) at=1.199500e0
.meas dc end1 find v(q_1) at=5.000000e-4
.end

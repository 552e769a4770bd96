* sg13g2_dfrbp_1 threshold loop at nominal: CLK swept in its four held states
.lib cornerMOSlv.lib mos_tt
.include cell.sp
.temp 25
.option num_threads=1
* Iteration limits, as in the timing decks
.option itl1=100 itl2=50 itl4=10
.param vdd=1.2
* held state of the running point, changed with alterparam and reset
.param held_0=1.200000e+00 held_1=1.200000e+00 held_2=0 held_3=0 held_4=1.200000e+00
+ held_5=1.200000e+00 held_6=0 held_7=0

vdd vdd 0 1.2
vss vss 0 0

* held inputs
vd d 0 1.200000e+00
vreset_b reset_b 0 1.200000e+00

* swept pin: one instance half a step below the sweep value and one half a step above
vsweep sweep 0 0
vbelow clk_below sweep -5.000000e-4
vabove clk_above sweep 5.000000e-4

* storage loops start in the held state; each instance's observed output is checked in the
* first step
x0 q_0 q_n_0 clk_below d reset_b vdd vss sg13g2_dfrbp_1
x1 q_1 q_n_1 clk_above d reset_b vdd vss sg13g2_dfrbp_1
.nodeset v(x0.net2)={held_0} v(x0.net4)={held_1} v(x0.net5)={held_2} v(x0.net6)={held_3}
.nodeset v(x1.net2)={held_4} v(x1.net4)={held_5} v(x1.net5)={held_6} v(x1.net6)={held_7}

* gain of each first-stage node across the two instances
bgain0 gain0 0 v=(v(x1.clkneg)-v(x0.clkneg))/1.000000e-3



.control
echo occn-point 1
alter @vd[dc] = 1.200000e+00
alter @vsweep[dc] = 0
dc vsweep 0.000000e0 1.200000e0 1.000000e-3
meas dc gmin0 min v(gain0)
meas dc first0 when v(gain0)=-1 cross=1
meas dc last0 when v(gain0)=-1 cross=last
meas dc start0 find v(q_0) at=5.000000e-4
meas dc end0 find v(q_0) at=1.199500e0
meas dc start1 find v(q_1) at=5.000000e-4
meas dc end1 find v(q_1) at=1.199500e0
echo occn-point 2
alterparam held_0=0
alterparam held_1=0
alterparam held_2=1.200000e+00
alterparam held_3=1.200000e+00
alterparam held_4=0
alterparam held_5=0
alterparam held_6=1.200000e+00
alterparam held_7=1.200000e+00
reset
alter @vd[dc] = 0
alter @vsweep[dc] = 0
dc vsweep 0.000000e0 1.200000e0 1.000000e-3
meas dc gmin0 min v(gain0)
meas dc first0 when v(gain0)=-1 cross=1
meas dc last0 when v(gain0)=-1 cross=last
meas dc start0 find v(q_0) at=5.000000e-4
meas dc end0 find v(q_0) at=1.199500e0
meas dc start1 find v(q_1) at=5.000000e-4
meas dc end1 find v(q_1) at=1.199500e0
echo occn-point 3
alterparam held_0=1.200000e+00
alterparam held_1=0
alterparam held_2=0
alterparam held_3=1.200000e+00
alterparam held_4=1.200000e+00
alterparam held_5=0
alterparam held_6=0
alterparam held_7=1.200000e+00
reset
alter @vd[dc] = 1.200000e+00
alter @vsweep[dc] = 1.200000e+00
dc vsweep 1.200000e0 0.000000e0 -1.000000e-3
meas dc gmin0 min v(gain0)
meas dc first0 when v(gain0)=-1 cross=1
meas dc last0 when v(gain0)=-1 cross=last
meas dc start0 find v(q_0) at=1.199500e0
meas dc end0 find v(q_0) at=5.000000e-4
meas dc start1 find v(q_1) at=1.199500e0
meas dc end1 find v(q_1) at=5.000000e-4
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
alter @vd[dc] = 0
alter @vsweep[dc] = 1.200000e+00
dc vsweep 1.200000e0 0.000000e0 -1.000000e-3
meas dc gmin0 min v(gain0)
meas dc first0 when v(gain0)=-1 cross=1
meas dc last0 when v(gain0)=-1 cross=last
meas dc start0 find v(q_0) at=1.199500e0
meas dc end0 find v(q_0) at=5.000000e-4
meas dc start1 find v(q_1) at=1.199500e0
meas dc end1 find v(q_1) at=5.000000e-4
echo occn-end
quit
.endc
.end

* sg13g2_dfrbp_1 at nominal: delays with the other output unloaded and loaded
.lib cornerMOSlv.lib mos_tt
.include cell.sp
.temp 25
.option num_threads=1
.option minbreak=1e-14
.option reltol=1e-3 trtol=0.2 chgtol=3.9e-15
.param slew=18.6p load=39f

vdd vdd 0 1.2
vss vss 0 0

* CLK rising with D = 1
vclk_ck1 clk_ck1 0 pwl(0 0 0.2n 0 {0.2n+slew/0.6} 1.2)
vd_ck1 d_ck1 0 1.2
vreset_b_ck1 reset_b_ck1 0 1.2
xck1_q q_ck1_q qn_ck1_q clk_ck1 d_ck1 reset_b_ck1 vdd vss sg13g2_dfrbp_1
cck1_q q_ck1_q 0 {load}
xck1_qn q_ck1_qn qn_ck1_qn clk_ck1 d_ck1 reset_b_ck1 vdd vss sg13g2_dfrbp_1
cck1_qn qn_ck1_qn 0 {load}
xck1_both q_ck1_both qn_ck1_both clk_ck1 d_ck1 reset_b_ck1 vdd vss sg13g2_dfrbp_1
cck1_both_q q_ck1_both 0 {load}
cck1_both_qn qn_ck1_both 0 {load}

* CLK rising with D = 0
vclk_ck0 clk_ck0 0 pwl(0 0 0.2n 0 {0.2n+slew/0.6} 1.2)
vd_ck0 d_ck0 0 0
vreset_b_ck0 reset_b_ck0 0 1.2
xck0_q q_ck0_q qn_ck0_q clk_ck0 d_ck0 reset_b_ck0 vdd vss sg13g2_dfrbp_1
cck0_q q_ck0_q 0 {load}
xck0_qn q_ck0_qn qn_ck0_qn clk_ck0 d_ck0 reset_b_ck0 vdd vss sg13g2_dfrbp_1
cck0_qn qn_ck0_qn 0 {load}
xck0_both q_ck0_both qn_ck0_both clk_ck0 d_ck0 reset_b_ck0 vdd vss sg13g2_dfrbp_1
cck0_both_q q_ck0_both 0 {load}
cck0_both_qn qn_ck0_both 0 {load}

* RESET_B falling with CLK high
vclk_rh clk_rh 0 1.2
vd_rh d_rh 0 1.2
vreset_b_rh reset_b_rh 0 pwl(0 1.2 0.2n 1.2 {0.2n+slew/0.6} 0)
xrh_q q_rh_q qn_rh_q clk_rh d_rh reset_b_rh vdd vss sg13g2_dfrbp_1
crh_q q_rh_q 0 {load}
xrh_qn q_rh_qn qn_rh_qn clk_rh d_rh reset_b_rh vdd vss sg13g2_dfrbp_1
crh_qn qn_rh_qn 0 {load}
xrh_both q_rh_both qn_rh_both clk_rh d_rh reset_b_rh vdd vss sg13g2_dfrbp_1
crh_both_q q_rh_both 0 {load}
crh_both_qn qn_rh_both 0 {load}

* RESET_B falling with CLK low
vclk_rl clk_rl 0 0
vd_rl d_rl 0 0
vreset_b_rl reset_b_rl 0 pwl(0 1.2 0.2n 1.2 {0.2n+slew/0.6} 0)
xrl_q q_rl_q qn_rl_q clk_rl d_rl reset_b_rl vdd vss sg13g2_dfrbp_1
crl_q q_rl_q 0 {load}
xrl_qn q_rl_qn qn_rl_qn clk_rl d_rl reset_b_rl vdd vss sg13g2_dfrbp_1
crl_qn qn_rl_qn 0 {load}
xrl_both q_rl_both qn_rl_both clk_rl d_rl reset_b_rl vdd vss sg13g2_dfrbp_1
crl_both_q q_rl_both 0 {load}
crl_both_qn qn_rl_both 0 {load}

* held states, released at time zero
.ic v(xck1_q.net2)=1.2 v(xck1_q.net4)=1.2 v(xck1_q.net5)=0 v(xck1_q.net6)=0
+ v(xck1_qn.net2)=1.2 v(xck1_qn.net4)=1.2 v(xck1_qn.net5)=0 v(xck1_qn.net6)=0
+ v(xck1_both.net2)=1.2 v(xck1_both.net4)=1.2 v(xck1_both.net5)=0 v(xck1_both.net6)=0
.ic v(xck0_q.net2)=0 v(xck0_q.net4)=0 v(xck0_q.net5)=1.2 v(xck0_q.net6)=1.2
+ v(xck0_qn.net2)=0 v(xck0_qn.net4)=0 v(xck0_qn.net5)=1.2 v(xck0_qn.net6)=1.2
+ v(xck0_both.net2)=0 v(xck0_both.net4)=0 v(xck0_both.net5)=1.2 v(xck0_both.net6)=1.2
.ic v(xrh_q.net2)=0 v(xrh_q.net4)=1.2 v(xrh_q.net5)=1.2 v(xrh_q.net6)=0
+ v(xrh_qn.net2)=0 v(xrh_qn.net4)=1.2 v(xrh_qn.net5)=1.2 v(xrh_qn.net6)=0
+ v(xrh_both.net2)=0 v(xrh_both.net4)=1.2 v(xrh_both.net5)=1.2 v(xrh_both.net6)=0
.ic v(xrl_q.net2)=0 v(xrl_q.net4)=0 v(xrl_q.net5)=1.2 v(xrl_q.net6)=1.2
+ v(xrl_qn.net2)=0 v(xrl_qn.net4)=0 v(xrl_qn.net5)=1.2 v(xrl_qn.net6)=1.2
+ v(xrl_both.net2)=0 v(xrl_both.net4)=0 v(xrl_both.net5)=1.2 v(xrl_both.net6)=1.2

.tran 1p 1.2n 0 50p

* outputs at the start of the ramp
.meas tran ck1_q_start find v(q_ck1_both) at=0.2n
.meas tran ck1_qn_start find v(qn_ck1_both) at=0.2n
.meas tran ck0_q_start find v(q_ck0_both) at=0.2n
.meas tran ck0_qn_start find v(qn_ck0_both) at=0.2n
.meas tran rh_q_start find v(q_rh_both) at=0.2n
.meas tran rh_qn_start find v(qn_rh_both) at=0.2n
.meas tran rl_q_start find v(q_rl_both) at=0.2n
.meas tran rl_qn_start find v(qn_rl_both) at=0.2n

* delays, 50 % to 50 %
.meas tran ck1_q_alone trig v(clk_ck1) val=0.6 rise=1 targ v(q_ck1_q) val=0.6 rise=1
.meas tran ck1_q_both trig v(clk_ck1) val=0.6 rise=1 targ v(q_ck1_both) val=0.6 rise=1
.meas tran ck1_qn_alone trig v(clk_ck1) val=0.6 rise=1 targ v(qn_ck1_qn) val=0.6 fall=1
.meas tran ck1_qn_both trig v(clk_ck1) val=0.6 rise=1 targ v(qn_ck1_both) val=0.6 fall=1
.meas tran ck0_q_alone trig v(clk_ck0) val=0.6 rise=1 targ v(q_ck0_q) val=0.6 fall=1
.meas tran ck0_q_both trig v(clk_ck0) val=0.6 rise=1 targ v(q_ck0_both) val=0.6 fall=1
.meas tran ck0_qn_alone trig v(clk_ck0) val=0.6 rise=1 targ v(qn_ck0_qn) val=0.6 rise=1
.meas tran ck0_qn_both trig v(clk_ck0) val=0.6 rise=1 targ v(qn_ck0_both) val=0.6 rise=1
.meas tran rh_q_alone trig v(reset_b_rh) val=0.6 fall=1 targ v(q_rh_q) val=0.6 fall=1
.meas tran rh_q_both trig v(reset_b_rh) val=0.6 fall=1 targ v(q_rh_both) val=0.6 fall=1
.meas tran rh_qn_alone trig v(reset_b_rh) val=0.6 fall=1 targ v(qn_rh_qn) val=0.6 rise=1
.meas tran rh_qn_both trig v(reset_b_rh) val=0.6 fall=1 targ v(qn_rh_both) val=0.6 rise=1
.meas tran rl_q_alone trig v(reset_b_rl) val=0.6 fall=1 targ v(q_rl_q) val=0.6 fall=1
.meas tran rl_q_both trig v(reset_b_rl) val=0.6 fall=1 targ v(q_rl_both) val=0.6 fall=1
.meas tran rl_qn_alone trig v(reset_b_rl) val=0.6 fall=1 targ v(qn_rl_qn) val=0.6 rise=1
.meas tran rl_qn_both trig v(reset_b_rl) val=0.6 fall=1 targ v(qn_rl_both) val=0.6 rise=1
.end

* sg13g2_dfrbp_1 clock to Q, tt corner
.lib cornerMOSlv.lib mos_tt
.option num_threads=1
.temp 25

* When the committed output was made, the sg13g2_dfrbp_1 subcircuit of the kit's
* sg13g2_stdcell.spice stood here, copied unchanged. It is not committed.
.include cell.sp

* device under test
xdut q qn clk d rst vdd vss sg13g2_dfrbp_1
cq q 0 5f
cqn qn 0 5f

* supplies and stimulus
vdd vdd 0 1.2
vss vss 0 0
vrst rst 0 pwl(0 0 0.5n 0 0.55n 1.2)
vd d 0 pwl(0 0 1n 0 1.05n 1.2)
vclk clk 0 pwl(0 0 2n 0 2.05n 1.2)

.tran 10p 4n

* measurements
.measure tran dr trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
.measure tran qclk integ i(vdd) from=2n to=3n
.measure tran qmax max v(q) from=2n to=4n
.measure tran tq when v(q)=0.6 rise=1
.measure tran qnfall find v(qn) at=3.5n
.measure tran davg avg v(q) from=2n to=4n
.measure tran qnq find v(qn) when v(q)=0.6 rise=1
.measure tran qnmin min v(qn) from=2n to=4n
.measure tran qrms rms v(q) from=2n to=4n
.measure tran qpp pp v(q) from=2n to=4n
.measure tran tmax max_at v(q) from=2n to=4n
.measure tran drps param='dr*1e12'
.end

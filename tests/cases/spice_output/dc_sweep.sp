* sg13g2_dfrbp_1 D input transfer, tt corner
.lib cornerMOSlv.lib mos_tt
.option num_threads=1
.temp 25

* When the committed output was made, the sg13g2_dfrbp_1 subcircuit of the kit's
* sg13g2_stdcell.spice stood here, copied unchanged. It is not committed.
.include cell.sp

* device under test, clock low
xdut q qn clk d rst vdd vss sg13g2_dfrbp_1
cq q 0 5f
cqn qn 0 5f

* supplies and inputs
vdd vdd 0 1.2
vss vss 0 0
vrst rst 0 1.2
vclk clk 0 0
vd d 0 0

.dc vd 0 1.2 0.01

* measurements
* Q never crosses while the clock is low, so vq_sw fails.
.measure dc idd_min min i(vdd)
.measure dc idd_max max i(vdd)
.measure dc vdb_mid find v(xdut.db) when v(d)=0.6
.measure dc vsw when v(xdut.db)=0.6 fall=1
.measure dc vq_sw when v(q)=0.6 cross=1
.measure dc idd_at find i(vdd) at=0.5
.end

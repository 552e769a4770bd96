* sg13g2_dlhq_1 at nominal: 1.0 V, 1 ns glitch on D with the latch open and closed
.lib cornerMOSlv.lib mos_tt
.include cell.sp
.temp 25
.option num_threads=1
vdd vdd 0 1.2
* D glitch 0 -> 1.0 V, 0.25 ns edges, 1 ns at half height, starting at 2 ns
vd d 0 pwl(0 0 2n 0 2.25n 1.0 3n 1.0 3.25n 0)
* xo stays open; xc stores D = 0 and closes at 1.1 ns
vgo go 0 1.2
vgc gc 0 pwl(0 1.2 1n 1.2 1.1n 0)
xo qo d go vdd 0 sg13g2_dlhq_1
xc qc d gc vdd 0 sg13g2_dlhq_1
.tran 5p 8n

.meas tran open_peak max v(qo) from=2n to=8n
.meas tran closed_start find v(qc) at=1.9n
.meas tran closed_peak max v(qc) from=2n to=8n
.meas tran open_start find v(qo) at=1.9n
.meas tran open_end find v(qo) at=8n
.end

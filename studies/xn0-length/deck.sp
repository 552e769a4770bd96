* sg13g2_dfrbp_1 D thresholds: @CORNER@ corner, @NETLIST@ netlist, D swept @DIRECTION@
.lib cornerMOSlv.lib @SECTION@
.include cell.sp
.temp @TEMP@
.option num_threads=1

* supply, clock low, reset released
vdd vdd 0 @SUPPLY@
vclk clk 0 0
vrst rst 0 @SUPPLY@

* two instances with D 0.5 mV below and above the sweep value
vsw sw 0 0
vlo d_lo sw -0.5m
vhi d_hi sw 0.5m
x0 q_0 qn_0 clk d_lo rst vdd 0 sg13g2_dfrbp_1
x1 q_1 qn_1 clk d_hi rst vdd 0 sg13g2_dfrbp_1

* slave holds Q = 1, master follows D from the start of the sweep
.nodeset v(x0.net5)=@SUPPLY@ v(x0.net2)=0 v(x0.net6)=@NET6@ v(x0.net4)=@NET4@
.nodeset v(x1.net5)=@SUPPLY@ v(x1.net2)=0 v(x1.net6)=@NET6@ v(x1.net4)=@NET4@

* gain of Db over the 1 mV between the instances
bg_db g_db 0 v=(v(x1.db)-v(x0.db))/1m

.dc vsw @START@ @STOP@ @STEP@

* the end point itself is out of interval for find, so it is read half a step inside
.meas dc q_first find v(q_0) at=@START@
.meas dc q_last find v(q_0) at=@LAST@
.meas dc gmin_db min v(g_db)
.meas dc first_db when v(g_db)=-1 cross=1
.meas dc last_db when v(g_db)=-1 cross=last
.end

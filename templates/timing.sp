* {{title}}
.lib cornerMOSlv.lib {{section}}
.include {{netlist}}
.temp {{temperature}}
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
.option reltol=1e-3 trtol=0.2 chgtol={{chgtol}}
{{autostop}}
.param vdd={{vdd}}

vdd vdd 0 {{vdd}}
vss vss 0 0

* drivers: each edge's inputs at the levels of its held state, the moving pin a straight ramp
* whose 20-80 % time is the slew
{{sources}}

* cell instances: one for each output of each edge, that output loaded alone
{{instances}}

* held states: every storage node is held while the operating point is found and released at
* time zero
{{ic}}

{{analysis}}

{{measures}}
.end

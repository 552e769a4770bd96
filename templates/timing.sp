* {{title}}
.lib cornerMOSlv.lib {{section}}
.include {{netlist}}
.temp {{temperature}}
.option num_threads=1
* Breakpoints closer than 10 fs are merged: ngspice otherwise stalls with a step of 1e-23 s
* at some ramp corners that sit a rounding error apart from an internal breakpoint.
.option minbreak=1e-14
* Step control. Each edge starts from its held state, so nothing else moves in the run, and the
* local truncation error sets the time step instead of a cap for the whole run. The settings are
* chosen on delays and on transitions: with the default charge tolerance (1e-14 C, coarse for a
* 1 fF load) transitions at the smallest load came out up to 9 % high at reltol 1e-3, and trtol
* 0.2 with chgtol 1e-16 keeps every delay and transition within the bound of the step-settings
* test (0.5 % or 0.5 ps of a converged fine-step run) at the lightest and the heaviest point.
.option reltol=1e-3 trtol=0.5 chgtol=1e-16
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

.tran {{first_step}} {{stop}} 0 {{max_step}}

{{measures}}
.end

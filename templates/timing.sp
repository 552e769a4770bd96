* {{title}}
.lib cornerMOSlv.lib {{section}}
.include {{netlist}}
.temp {{temperature}}
.option num_threads=1
* Breakpoints closer than 10 fs are merged: ngspice otherwise stalls with a step of 1e-23 s
* at some ramp corners that sit a rounding error apart from an internal breakpoint.
.option minbreak=1e-14
* Step control. Each edge starts from its held state, so nothing else moves in the run, and the
* local truncation error sets the time step, with a 50 ps cap for the quiet stretches. The
* settings are chosen on delays and on transitions (studies/step-settings, run with the tool of
* 781e7b0 on 2026-12-21, against fixed-step runs at 0.0186 ns and 1 fF, 0.3294 ns and 23.4 fF,
* and 2.5074 ns and 0.3 pF). The charge tolerance is 0.1 V on the load (1e-16 C at 1 fF).
* ngspice's default of 1e-14 C put transitions at 1 fF up to 10.9 % high, and a fixed 1e-16 C
* took 1.8 and 2.2 times the iterations at the two heavier points. With trtol 0.2 every delay and
* transition came within 0.11, 0.55 and 0.58 ps at the three points, at most 0.77 of the bound of
* 0.5 % or 0.5 ps. trtol 0.5 with a fixed 1e-16 C missed a transition at 23.4 fF by 0.67 ps
* (0.86 %), and a 200 ps cap missed one at 0.3 pF by 5.8 ps (0.65 %, 1.29 of the bound), as the
* measures interpolate between time points.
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

.tran {{first_step}} {{stop}} 0 {{max_step}}

{{measures}}
.end

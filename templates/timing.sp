* {{title}}
.lib cornerMOSlv.lib {{section}}
.include {{netlist}}
.temp {{temperature}}
.option num_threads=1
* Breakpoints closer than 10 fs are merged: ngspice otherwise stalls with a step of 1e-23 s
* at some ramp corners that sit a rounding error apart from an internal breakpoint.
.option minbreak=1e-14
.param vdd={{vdd}}

vdd vdd 0 {{vdd}}
vss vss 0 0

* drivers: straight ramps, 20-80 % time equal to the slew index
{{sources}}

* cell instances, one load each
{{instances}}

.tran {{step}} {{stop}}

{{measures}}
.end

* {{title}}
.lib cornerMOSlv.lib {{section}}
.include {{kit_netlist}}
.temp {{temperature}}
.option num_threads=1
* Breakpoints closer than 10 fs are merged, as in the timing decks
.option minbreak=1e-14
* ngspice's own iteration limits, written out so that a stuck operating point ends the run
.option itl1=100 itl2=50 itl4=10

vdd vdd 0 {{vdd}}
vss vss 0 0

* every input starts at 0 and steps through its held state's set-up sequence and the case's
* levels; the glitched pin then carries one trapezoid toward the other rail
{{sources}}

* one instance for each glitch, with inputs of its own
{{instances}}

.tran {{max_step}} {{stop}} 0 {{max_step}}

{{measures}}
.end

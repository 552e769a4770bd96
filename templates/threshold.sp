* {{title}}
.lib cornerMOSlv.lib {{section}}
.include {{netlist}}
.temp {{temperature}}
.option num_threads=1
* Iteration limits, as in the timing decks
.option itl1=100 itl2=50 itl4=10
.param vdd={{vdd}}

vdd vdd 0 {{vdd}}
vss vss 0 0

* held inputs
{{sources}}

* swept pin: one instance half a step below the sweep value and one half a step above
vsweep sweep 0 {{start}}
vbelow {{below}} sweep {{minus_half}}
vabove {{above}} sweep {{plus_half}}

* storage loops start in the held state; each instance's observed output is checked in the
* first step
{{instances}}
{{nodeset}}

* gain of each first-stage node across the two instances
{{gains}}

.dc vsweep {{start}} {{stop}} {{step}}

{{measures}}
.end

* {{title}}
.lib cornerMOSlv.lib {{section}}
.include {{kit_netlist}}
.temp {{temperature}}
.option num_threads=1
* Iteration limits, as in the timing decks
.option itl1=100 itl2=50 itl4=10
* Breakpoints closer than 10 fs are merged, as in the timing decks
.option minbreak=1e-14

vdd vdd 0 {{vdd}}
vss vss 0 0

* every input starts at 0, steps through the set-up sequence and the case's levels, then the
* pin ramps across the supply
{{sources}}

x0 {{ports}} {{cell}}

.tran {{print_step}} {{stop}} 0 {{max_step}}

{{measures}}
.end

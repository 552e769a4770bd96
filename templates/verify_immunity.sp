* {{title}}
.lib cornerMOSlv.lib {{section}}
.include {{kit_netlist}}
.temp {{temperature}}
.option num_threads=1
* Breakpoints closer than 10 fs are merged, as in the timing decks
.option minbreak=1e-14
* ngspice's own iteration limits, written out so that a stuck operating point ends the run
.option itl1=100 itl2=50 itl4=10
* Tolerances of the searches. Each glitch run caps its step at half the search's cap for its width.
{{options}}

vdd vdd 0 {{vdd}}
vss vss 0 0

* drivers: each run sets every input in full. A set-up run steps them from 0 through its held
* state's set-up sequence to the case's levels, and a glitch run holds them at the case's levels
* with one trapezoid on the glitched pin toward the other rail.
{{sources}}

* one cell instance, the observed output unloaded
{{instance}}

* levels of the held nets, which each glitch run sets with alterparam from its case's set-up run
{{held}}

* ngspice prints the values of the runs' own meas commands only below the header of a .meas
* block, so the deck keeps one measurement here
{{measures}}
{{control}}
.end

* {{title}}
.lib cornerMOSlv.lib {{section}}
.include {{netlist}}
.temp {{temperature}}
.option num_threads=1
* Iteration limits, as in the timing decks
.option itl1=100 itl2=50 itl4=10
* Breakpoints closer than 10 fs are merged, as in the timing decks
.option minbreak=1e-14
* The glitch corners are breakpoints, and the local truncation error sets the step between them.
* The cap scales with the narrowest glitch of the deck.
.option reltol=1e-3 trtol=1
.param vdd={{vdd}}

vdd vdd 0 {{vdd}}
vss vss 0 0

* drivers: every input at the level of its case, the glitched pin a trapezoid from its held level
* whose width is taken at half height and whose edges each last a quarter of the width
{{sources}}

* cell instances, one for each glitch, the observed output unloaded
{{instances}}

* held states: every storage node is held while the operating point is found and released at
* time zero
{{ic}}

.tran {{first_step}} {{stop}} 0 {{max_step}}

{{measures}}
.end

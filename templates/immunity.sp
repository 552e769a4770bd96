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
* Each run caps the step at a share of its own glitch's width.
{{options}}
.param vdd={{vdd}}
* Levels of the storage nodes, which each run sets with alterparam and a reset where its held
* state differs from the run before
{{held}}

vdd vdd 0 {{vdd}}
vss vss 0 0

* drivers: each run sets every input in full, at the levels of its case, and the glitched pin as
* a trapezoid from its held level whose width is taken at half height and whose edges each last
* a quarter of the width
{{sources}}

* one cell instance, the observed output unloaded
{{instance}}

* held state: every storage node is held while the operating point is found and released at
* time zero
{{ic}}

* levels before the glitch, which starts at the same time in every run
{{measures}}
{{control}}
.end

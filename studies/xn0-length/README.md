# XN0 length in sg13g2_dfrbp_1

This study checks the planted test fault on sg13g2_dfrbp_1, where the extract gives XN0 (the NMOS in the D input stage, gated by D) a length of 260 nm in place of the kit's 130 nm. The fault can only be caught at a corner where it moves the unity-slope thresholds VIL and VIH of the D pin by more than the 10 mV verification limit, so both thresholds are measured with the kit netlist and with the doubled XN0 at each of the five corners.

The cell is held with CLK = 0 and RESET_B at the supply, and the slave stores Q = 1 through `.nodeset` on its storage nodes, while the master follows D. D is swept in DC in 1 mV steps on two instances whose D pins sit 0.5 mV below and above the sweep value, and the gain of the first-stage node `Db` is the difference of the two instances' `Db` over 1 mV. VIL is the first crossing of gain -1 in the sweep up from 0 V, and VIH the first crossing in the sweep down from the supply. Each run also reads Q at the first sweep point, and the run is rejected unless Q is above 90 % of the supply.

## Running the study

Run `./run.sh` from this folder. It takes the cell's subcircuit from the kit's SPICE netlist, makes the doubled copy by changing the length on the XN0 line only, and fills `deck.sp` for every corner, netlist and direction in its own scratch folder with the kit's `.spiceinit`. The 20 runs go two at a time, each single-threaded, and take about 25 s on the machine used here. The script prints one line per run as it finishes, then the table below, and exits with status 1 if a measurement fails, a stored Q is lost or a shift is 10 mV or less.

## Results

Shifts are the doubled netlist minus the kit netlist. Every run held Q at the supply at the first sweep point.

| Corner | Models | Supply (V) | Temperature (C) | VIL kit (mV) | VIL doubled (mV) | VIL shift (mV) | VIH kit (mV) | VIH doubled (mV) | VIH shift (mV) |
|---|---|---|---|---|---|---|---|---|---|
| slow | mos_ss | 1.08 | 110 | 467.8 | 416.4 | -51.4 | 592.4 | 551.7 | -40.7 |
| typical | mos_tt | 1.08 | 110 | 457.8 | 413.2 | -44.6 | 603.5 | 569.8 | -33.7 |
| fast | mos_ff | 1.32 | -40 | 560.4 | 508.1 | -52.3 | 733.0 | 693.3 | -39.7 |
| burnin | mos_ff | 1.80 | 110 | 705.3 | 717.6 | +12.3 | 1039.3 | 1071.1 | +31.8 |
| nominal | mos_tt | 1.20 | 25 | 514.7 | 463.9 | -50.8 | 658.5 | 618.8 | -39.7 |

Both thresholds move by more than 10 mV at every corner, so the fault can be caught at each of them. Note that the thresholds fall at four corners and rise at burn-in, where the VIL shift of 12.3 mV clears the limit by only 2.3 mV. A check at burn-in alone would therefore rest on VIH.

The figures come from one run of `./run.sh` on 2026-12-20 (23:41 UTC) with ngspice-45, whose banner reads "ngspice-45 : Circuit level simulation program".

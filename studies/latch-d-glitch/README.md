# Latch D glitch, open and closed

This study checks case S1 of the design review table: whether a data-pin immunity measured only with a latch closed would be safe to write into Liberty. Two sg13g2_dlhq_1 instances at the nominal corner (mos_tt, 1.20 V, 25 C) see the same glitch on D, from 0 V to 1.0 V with 0.25 ns edges and 1 ns width at half height. One latch is open (GATE = 1) and the other has stored D = 0 and closed (GATE = 0) before the glitch. Neither output is loaded.

Run it with `./run.sh`, which copies the deck, the kit's `.spiceinit` and the cell's subcircuit from the kit's SPICE netlist into a scratch folder and runs ngspice there.

| Latch | Q before the glitch (V) | Q peak during the glitch (V) | Q at 8 ns (V) |
|---|---|---|---|
| open (GATE = 1) | 0.000 | 1.298 at 3.27 ns | 0.000 |
| closed (GATE = 0) | 0.000 | 0.00002 | not measured |

The figures come from one run of `deck.sp` with ngspice-45 on 2026-12-20. The open latch passes the glitch to Q at more than the supply, and the closed latch does not move, so an immunity table for D taken from the closed state would hold the supply at every width while the open latch fails at 1.0 V. The case holds. No data-pin immunity from closed states will be written, and the case stands on `signoff/pending` as `case/data-pin-immunity`.

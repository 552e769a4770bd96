<!-- Written by studies/noise-corners/run.sh from report.md; rerun the script to update it -->

Run: commit f59de8c, 2026-12-21 16:46 UTC. Simulator: ngspice-45 : Circuit level simulation program. Decks run: 2446, taken from the cache: 0.

## Worst corners

No corner is worst for every pin and noise component, so each is ranked on its own. Figures are those of run commit f59de8c, 2026-12-21 16:46 UTC, as read back from the written files, in volts and as a share of their corner's supply. A corner whose figure lies within 1 mV (the searches' resolution) of the lowest is named with it. A corner that has no written figure for a pin (not run, or left out for a miss) is not ranked, and the table names it.

The low side is ranked by VIL, the high side by the corner's supply less VIH, never by VIH itself, because the supplies differ.

| Cell | Pin | Smallest low-side margin | Smallest high-side margin | Not ranked |
|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK | typical: 0.472 V (43.7 % of 1.08 V) | typical: 0.459 V (42.5 % of 1.08 V) | none |
| sg13g2_dfrbp_1 | D | typical: 0.458 V (42.4 % of 1.08 V) | typical: 0.477 V (44.1 % of 1.08 V) | none |
| sg13g2_dfrbp_1 | RESET_B | typical: 0.468 V (43.3 % of 1.08 V) | typical: 0.438 V (40.5 % of 1.08 V) | none |

Immunity is ranked in volts at every width, over the envelope of the held states that the Liberty file holds. A range ends at a width of some corner's table, at a knee, or where two corners' curves cross. A corner that does not flip up to its supply over a range is never the worst there. Closed-state tables of data pins are in the noise table only.

| Cell | Pin | Glitch | Widths (ns) | Lowest immunity | Narrow end | Wide end | Not ranked |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK | up (noise_immunity_low) | 0.0365 to 0.0462 | burnin (extrapolated) | 1.787 V (99.3 % of 1.80 V) | 1.411 V (78.4 % of 1.80 V) | none |
| sg13g2_dfrbp_1 | CLK | up (noise_immunity_low) | 0.0462 to 0.1711 | fast | 1.313 V (99.5 % of 1.32 V) | 0.773 V (58.5 % of 1.32 V) | none |
| sg13g2_dfrbp_1 | CLK | up (noise_immunity_low) | 0.1711 to 2 | typical | 0.773 V (71.5 % of 1.08 V) | 0.553 V (51.2 % of 1.08 V) | none |
| sg13g2_dfrbp_1 | CLK | down (noise_immunity_high) | 0.0526 to 0.0738 | burnin (extrapolated) | 1.772 V (98.4 % of 1.80 V) | 1.271 V (70.6 % of 1.80 V) | none |
| sg13g2_dfrbp_1 | CLK | down (noise_immunity_high) | 0.0738 to 0.2557 | fast | 1.271 V (96.3 % of 1.32 V) | 0.733 V (55.5 % of 1.32 V) | none |
| sg13g2_dfrbp_1 | CLK | down (noise_immunity_high) | 0.2557 to 2 | typical | 0.733 V (67.9 % of 1.08 V) | 0.539 V (49.9 % of 1.08 V) | none |
| sg13g2_dfrbp_1 | D | up (closed states, noise table only) | 0.06 to 2 | no flip up to the supply at any corner | | | none |
| sg13g2_dfrbp_1 | D | down (closed states, noise table only) | 0.06 to 2 | no flip up to the supply at any corner | | | none |
| sg13g2_dfrbp_1 | RESET_B | up (noise_immunity_low) | 0.06 to 2 | no flip up to the supply at any corner | | | none |
| sg13g2_dfrbp_1 | RESET_B | down (noise_immunity_high) | 0.0462 to 0.06 | burnin (extrapolated) | 1.794 V (99.7 % of 1.80 V) | 1.384 V (76.9 % of 1.80 V) | none |
| sg13g2_dfrbp_1 | RESET_B | down (noise_immunity_high) | 0.06 to 0.2265 | fast | 1.311 V (99.3 % of 1.32 V) | 0.773 V (58.5 % of 1.32 V) | none |
| sg13g2_dfrbp_1 | RESET_B | down (noise_immunity_high) | 0.2265 to 2 | typical | 0.773 V (71.5 % of 1.08 V) | 0.557 V (51.6 % of 1.08 V) | none |


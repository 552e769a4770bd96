# Worst noise corners of sg13g2_dfrbp_1 against the single-PVT paper

The single-PVT static noise analysis paper (section III) simulated a buffer victim and two aggressors at four PVT corners and found a different worst corner for each noise component: burn-in for injected noise, typical for the immunity margin, and slow for propagation. This study sets the worst corners that OcCornerNoise reports for sg13g2_dfrbp_1 beside those findings. Our slow, typical, fast and burn-in corners take the paper's Table 1 supply ratios and temperatures on the kit's 1.2 V nominal supply, and the kit's typical PVT is added as nominal.

All figures below come from the report of the clean-clone CI run of commit f59de8c on 2026-12-21 (16:46 UTC), which simulated every deck at all five corners from an empty cache. An earlier run of commit 8469969 from a filled cache gave the same worst-corner section. `worst-corners.md` is that section of the CI run's report, copied by `run.sh`.

## What was compared

| Component | Paper, section III | This project |
|---|---|---|
| Injected noise | glitch height at the victim driver's output on a coupled-line bench | not measured |
| Immunity | the difference between the glitch height and VIL at the receiver's input, in volts | the low-side margin (VIL) and the high-side margin (supply less VIH) of each input, and the immunity tables (largest glitch height that leaves the stored state unchanged, against width) |
| Propagation | output glitch less input glitch of a buffer receiver | not measured |

Injected noise needs the victim's hold-resistance driver model and the coupled-line bench of the paper's Figure 3, and propagation needs propagated-noise tables through transparent cells. Both belong to the later release and stand on `signoff/pending` (`later/hold-resistance`, `later/coupled-line-bench`, `later/propagated-noise`). A flip-flop held by its clock does not propagate a glitch, as the paper notes in section II, so its propagation column would stay empty in any case.

## Threshold margins

| Pin | Smallest low-side margin | Smallest high-side margin |
|---|---|---|
| CLK | typical, 0.472 V (43.7 % of 1.08 V) | typical, 0.459 V (42.5 %) |
| D | typical, 0.458 V (42.4 %) | typical, 0.477 V (44.1 %) |
| RESET_B | typical, 0.468 V (43.3 %) | typical, 0.438 V (40.5 %) |

This agrees with the paper. Typical has the smallest margin in volts on both sides of every pin. The slow corner runs at the same 1.08 V and 110 C, and its VIL lies 6.8 to 12.7 mV higher and its VIH 11.1 to 21.8 mV lower than typical's (D: VIL 467.8 against 457.8 mV, VIH 592.4 against 603.5 mV), so its margins are larger on both sides. The faster corners have higher supplies, and their margins grow with them.

Ranked as a share of the supply, the low side would come out differently. Burn-in's VIL of the D pin is 705.3 mV, 39.2 % of 1.80 V, against 42.4 % at typical. The report ranks in volts, as the paper does, because a glitch from an aggressor has a height in volts, and it prints the share beside each figure.

## Immunity tables

The paper compared VIL with glitch heights and did not vary the glitch width. The immunity tables do, and the worst corner moves with width:

| Pin, glitch | Narrowest widths | Middle widths | Widest widths |
|---|---|---|---|
| CLK up (held low) | burn-in, 0.0365 to 0.0462 ns | fast, 0.0462 to 0.171 ns | typical, 0.171 to 2 ns (0.553 V at 2 ns) |
| CLK down (held high) | burn-in, 0.0526 to 0.0738 ns | fast, 0.0738 to 0.256 ns | typical, 0.256 to 2 ns (0.539 V at 2 ns) |
| RESET_B down (held high) | burn-in, 0.0462 to 0.06 ns | fast, 0.06 to 0.227 ns | typical, 0.227 to 2 ns (0.557 V at 2 ns) |

RESET_B held low (in reset) and the closed-state tables of D do not flip up to the supply at any corner and any width.

For wide glitches this agrees with the paper: typical is worst. From about 0.2 ns upward the glitch acts almost as a DC level, and the immunity approaches half the supply at every corner (49.0 to 53.0 % of the supply at 2 ns, over the envelopes of CLK and RESET_B), so the corners with the lowest supply have the lowest immunity in volts. Between the two 1.08 V corners typical stays lowest, 5 to 15 mV below slow at 2 ns (CLK up 0.553 against 0.558 V, CLK down 0.539 against 0.553 V, RESET_B down 0.557 against 0.572 V).

For narrow glitches it does not agree, in a case that the paper did not test, because it compared glitch heights with VIL alone. The knee, the narrowest width that flips the stored state at full height, moves with the speed of the devices: for CLK held high it lies at 0.053 ns at burn-in, 0.071 ns at fast, 0.109 ns at nominal, 0.139 ns at typical and 0.177 ns at slow. Below a corner's knee nothing up to its supply flips the state, so below fast's knee (0.046 ns for CLK up, 0.071 ns for CLK down) only burn-in can be flipped at all, and from there to 0.17 to 0.26 ns fast is flipped by lower glitches than the slower corners. A single typical noise corner would therefore pass glitches of about 0.04 to 0.2 ns that flip the flip-flop at fast or burn-in. The burn-in figures are extrapolated, because 1.80 V lies 0.30 V above the lv model card's maximum drain-source voltage.

## Conclusion

The project's figures support the paper's conclusion that no single corner covers every worst case, and they add one case it did not test. Typical is the worst corner for the threshold margins and for wide glitches, as the paper found for its immunity margin. For glitches narrower than about 0.2 ns the worst corner is fast or burn-in, because faster devices respond to shorter glitches. Injected noise and propagation were not measured here and wait for the later release.

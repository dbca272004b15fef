Made by sweeps/convergence.py (`make convergence`) on commit db78d72: the long-route lane deck and its clock-path deck at tt, schematic blocks with the extracted ring (parallel fingers merged, as in the sign-off), on the codes that the logic trained on the model in one lane bench run (DAC 81, phase 3, deskew 43, SPD deskew 54, ref 382 mV). Each shift is against the run at a 5 ps largest step and reltol 0.001, as the mean over the compared window and the largest single edge. The lane runs were measured again from their saved waveforms, each of a deck equal to the one that this commit writes for its setting.

| Largest step (ps) | reltol | sclk (ps) | sclkb (ps) | SPD clock (ps) | clock path: clk_rx, lane clock, tap 0 (ps) | Eye (UI) | Decision (UI) | Eye at ref (UI) | Decision at ref (UI) | SPD split | Pad high, low (V) | Errors | Lane CPU (min) | Clock path CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 20 | 0.002 | +13.2, +14.4 | +12.4, +13.8 | +14.9, +15.8 | +4.8, +5.7, +2.7 | 0.647 | -0.012 | 0.626 | -0.014 | 0.00 | 0.819, -0.136 | 0 of 131 | 12.23 | 0.93 |
| 10 | 0.002 | +4.1, +4.2 | +3.9, +4.2 | +3.6, +3.7 | +0.6, +1.4, +0.5 | 0.646 | -0.020 | 0.627 | -0.022 | 0.00 | 0.819, -0.136 | 0 of 131 | 16.06 | 1.18 |
| 5 | 0.002 | +0.0, +0.0 | +0.0, +0.0 | +0.0, -0.0 | -0.0, -0.0, -0.0 | 0.646 | -0.024 | 0.626 | -0.026 | 0.00 | 0.819, -0.136 | 0 of 131 | 26.20 | 1.81 |
| 20 | 0.001 | +9.5, +10.8 | +8.6, +9.7 | +11.6, +12.6 | +4.1, +5.4, +2.8 | 0.646 | -0.016 | 0.625 | -0.018 | 0.00 | 0.819, -0.136 | 0 of 131 | 14.45 | 1.07 |
| 10 | 0.001 | +3.4, +3.6 | +3.2, +3.6 | +3.5, +3.7 | +0.7, +1.5, +0.5 | 0.646 | -0.021 | 0.627 | -0.023 | 0.00 | 0.819, -0.136 | 0 of 131 | 17.47 | 1.25 |
| 5 | 0.001 | +0.0, +0.0 | +0.0, +0.0 | +0.0, +0.0 | +0.0, +0.0, +0.0 | 0.646 | -0.024 | 0.626 | -0.026 | 0.00 | 0.819, -0.136 | 0 of 131 | 25.91 | 1.81 |

Cheapest setting with every clock edge within 2 ps of the reference: 5 ps and reltol 0.001.

Made by sweeps/convergence.py (`make convergence`) on commit db78d72: the long-route lane deck and its clock-path deck at tt, schematic blocks with the extracted ring (parallel fingers merged, as in the sign-off), on the codes that the logic trained on the model in one lane bench run (DAC 81, phase 3, deskew 43, SPD deskew 54, ref 382 mV). Each shift is against the run at a 2.5 ps largest step and reltol 0.001, as the mean over the compared window and the largest single edge. The lane runs were measured again from their saved waveforms, each of a deck equal to the one that this commit writes for its setting.

| Largest step (ps) | reltol | sclk (ps) | sclkb (ps) | SPD clock (ps) | clock path: clk_rx, lane clock, tap 0 (ps) | Eye (UI) | Decision (UI) | Eye at ref (UI) | Decision at ref (UI) | SPD split | Pad high, low (V) | Errors | Lane CPU (min) | Clock path CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 5 | 0.001 | +1.2, +1.2 | +1.2, +1.2 | +1.0, +1.0 | +0.2, +0.5, +0.2 | 0.646 | -0.024 | 0.626 | -0.026 | 0.00 | 0.819, -0.136 | 0 of 131 | 25.91 | 1.89 |
| 2.5 | 0.001 | +0.0, +0.0 | +0.0, +0.0 | +0.0, +0.0 | +0.0, +0.0, +0.0 | 0.646 | -0.026 | 0.626 | -0.028 | 0.00 | 0.819, -0.136 | 0 of 131 | 42.12 | 3.33 |

Cheapest setting with every clock edge within 2 ps of the reference: 5 ps and reltol 0.001.

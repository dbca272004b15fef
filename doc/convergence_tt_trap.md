Made by sweeps/convergence.py (`make convergence`) on commit e3b3014: the long-route lane deck and its clock-path deck at tt, schematic blocks with the extracted ring (parallel fingers merged, as in the sign-off), on codes given to the sweep, with the reference level and decision instant of model/params_tt.txt, each setting read from the saved results of an earlier sweep (DAC 81, phase 3, deskew 43, SPD deskew 54, ref 382 mV). Each shift is against the run at a 2.5 ps largest step, reltol 0.001, trtol 7 and gear's integration, as the mean over the compared window and the largest single edge.

| Largest step (ps) | reltol | trtol | Method | sclk (ps) | sclkb (ps) | SPD clock (ps) | clock path: clk_rx, lane clock, tap 0 (ps) | Eye (UI) | Decision (UI) | Eye at ref (UI) | Decision at ref (UI) | SPD split | Pad high, low (V) | Errors | Lane CPU (min) | Clock path CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 20 | 0.001 | 1 | gear | +2.6, +3.2 | +2.2, +2.6 | +3.0, +3.3 | +0.7, -0.5, -1.5 | 0.646 | -0.023 | 0.626 | -0.025 | 0.00 | 0.819, -0.136 | 0 of 131 | 19.64 | 1.62 |
| 10 | 0.001 | 1 | gear | +2.2, +2.4 | +1.7, +2.1 | +2.9, +3.1 | +0.8, +0.7, +0.0 | 0.646 | -0.023 | 0.626 | -0.025 | 0.00 | 0.819, -0.136 | 0 of 131 | 19.18 | 1.59 |
| 20 | 0.001 | 2 | gear | +4.7, +5.5 | +4.0, +4.7 | +5.2, +5.7 | +1.7, -0.7, -2.4 | 0.646 | -0.020 | 0.626 | -0.022 | 0.00 | 0.819, -0.136 | 0 of 131 | 16.75 | 1.38 |
| 10 | 0.001 | 3 | gear | +3.7, +4.0 | +3.4, +3.9 | +4.5, +4.7 | +1.2, +1.7, +0.7 | 0.646 | -0.022 | 0.627 | -0.024 | 0.00 | 0.819, -0.136 | 0 of 131 | 14.86 | 1.27 |
| 20 | 0.001 | 7 | trap | +5.9, +6.2 | +5.6, +6.0 | +6.0, +6.3 | +1.9, +3.7, +2.1 | 0.646 | -0.020 | 0.625 | -0.022 | 0.00 | 0.819, -0.136 | 0 of 131 | 8.62 | 0.68 |
| 10 | 0.001 | 7 | trap | +1.4, +1.4 | +1.3, +1.4 | +1.3, +1.3 | +0.4, +0.7, +0.4 | 0.646 | -0.024 | 0.626 | -0.026 | 0.00 | 0.819, -0.136 | 0 of 131 | 11.54 | 0.75 |
| 5 | 0.001 | 7 | trap | +0.0, +0.0 | +0.0, +0.0 | +0.0, +0.0 | +0.0, +0.1, +0.0 | 0.646 | -0.026 | 0.626 | -0.028 | 0.00 | 0.819, -0.136 | 0 of 131 | 17.87 | 1.30 |
| 5 | 0.001 | 7 | gear | +1.2, +1.2 | +1.2, +1.2 | +1.0, +1.0 | +0.2, +0.5, +0.2 | 0.646 | -0.024 | 0.626 | -0.026 | 0.00 | 0.819, -0.136 | 0 of 131 | 19.87 | 1.63 |
| 2.5 | 0.001 | 7 | gear | +0.0, +0.0 | +0.0, +0.0 | +0.0, +0.0 | +0.0, +0.0, +0.0 | 0.646 | -0.026 | 0.626 | -0.028 | 0.00 | 0.819, -0.136 | 0 of 131 | 31.12 | 2.50 |

Cheapest setting with every clock edge within 2 ps of the reference: 10 ps, reltol 0.001, trtol 7 and trap.

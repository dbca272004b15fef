# benilo

benilo is one slice of a die-to-die PHY in the style of UCIe, on SKY130 at 1.8 V. Sixteen data
lanes and a spare carry single-ended NRZ at 1.2 Gb/s from a switch core die to its port chiplet
over an organic package, beside a forwarded 600 MHz differential clock. At the receiver the
forwarded clock injection-locks a four-stage current-starved ring, a mux picks one of its eight
phases for all lanes, and each lane trims its own timing with a switched-load deskew before two
half-rate StrongARM slicers. A sampling phase detector (SPD) watches one ring tap against the
forwarded clock, and two controllers in SystemVerilog, one on each die and joined by a sideband,
train the link: they tune the ring into the middle of its lock range, centre every lane in its
eye, align the words and repair one broken lane onto the spare.

## Overview

### Features

- 16 data lanes and a spare at 1.2 Gb/s, single-ended NRZ, with a forwarded 600 MHz clock at
  half rate. A 25 mm terminated route (long mode, all eight driver segments) and a 5 mm
  unterminated route (short mode, two segments, termination off) on the same die.
- Injection-locked four-stage ring with an eight-bit current DAC, kept in the middle of its lock
  range by the logic, and eight phases shared by all lanes. The ring is drawn in Magic and every
  bench simulates its extraction.
- A seven-bit switched-load deskew on every lane and on the SPD's clock, and two half-rate
  PMOS-input StrongARM slicers a lane against a reference from the bench.
- Training from reset with time-outs: clock detect, frequency acquisition and lock band, SPD
  reference, eye search with phase choice, bit slip on a framing word, repair of one broken lane
  onto the spare, and PRBS7 checks with error counters.
- A real-number model of every block and both routes, characterised at each corner from the
  transistor blocks, on which the logic trains before the transistor lane runs on its codes.

The transistor slice is one data lane plus the whole clock path and the SPD, with both
neighbours switching through the same transmitter cells. The logic runs at the full width of 17
lanes on the model. `signoff/pending` lists every row and part that is not met or not built.

### Block diagram

```
 core die (TX)                    package route                chiplet (RX)
 even/odd 600 Mb/s                 25 mm or 5 mm                 ref (bench)
 --> tx_mux --> tx_driver ======== data lane ========= rx_pad --+--> slicer (clk)   --> even bit
     (2:1)      (8 segments)        + 2 neighbours              +--> slicer (clkb)  --> odd bit
                                                                       ^
 1010 --> tx_mux --> tx_driver === clock pair ===== rx_pad x2 --> clk_rx        deskew (per lane)
 0101 --> tx_mux --> tx_driver ===                                 |   |           ^
                                                 ring_dac --> ilo_ring (8 phases) --> phase_mux (all lanes)
                                                                   |   |
                                          deskew (SPD reference) --+   +--> tap 0 (dummies on the others)
                                                                   |          |
                                                                   +--> spd <-+ --> benilo_rx (tuning)
 benilo_tx (core die, clk_tx_word) <======= sideband (req, cmd, lane / ack) =======> benilo_rx (chiplet, clk_word)
```

### Results

Every figure in this table comes from the whole `signoff run` of both configurations in one run of
`.ci/run` on a clean clone of commit 4cdc1b4 with an empty HOME, on 24 December 2026 (started
00:25 UTC, 43.8 minutes on an 8-core machine faster than the CI machine of earlier runs; the
commits after it change documents only), unless its row says otherwise. Extracted means the ring's capacitance extraction from its drawn
layout, with the DAC, phase mux and tap loads as schematics. Schematic means ngspice on the
transistor schematics, with junction areas and estimated wire loads; every lane and model row
runs the other blocks as schematics and the ring as its extraction with the parallel fingers
merged (signoff labels such mixed runs "schematic"). Model means the real-number model under
Verilator, on parameters that the same bench characterised at that corner, for its own route,
from those transistor runs. Every lane and clock-path deck ran at a 5 ps largest time step and a
relative tolerance of 1e-3 (Solver settings), on the refitted routes (Package routes).
`signoff sim` prints the same figures for one bench at one corner.

| Row | Limit | tt | ss_hot | ff_cold | Source, run |
|---|---|---|---|---|---|
| PRBS7 errors, long route, both neighbours, logic's codes | 0 (tt alone, and every corner) | 0 | 0 | 0 | schematic, extracted ring, `lane_long` |
| Bits compared after lock, long route | at least 127 | 131 | 131 | 131 | schematic, extracted ring, `lane_long` |
| Neighbour edges in the compared window, long route | at least 100 | 131 | 131 | 131 | schematic, extracted ring, `lane_long` |
| Eye width at the slicer input, opening over 120 mV, long route | at least 0.55 UI, at ss_hot | 0.646 | 0.622 | 0.649 | schematic, extracted ring, `lane_long` |
| Energy, lane supply plus the clock path's over 16, long route | at most 40 pJ/bit, at tt | 14.2 | 11.5 | 17.2 | schematic, extracted ring, `lane_long` |
| Model eye width against the transistors', same bits | at most 20% | 1.1 | 2.7 | 5.4 | model and schematic, extracted ring, `lane_long` |
| Decision instant against the transistor eye centre, long route (project row) | within +/-0.08 UI | -0.038 | -0.033 | -0.046 | schematic, extracted ring, `lane_long` |
| PRBS7 errors, short route, unterminated, logic's codes | 0 at every corner | 0 | 0 | 0 | schematic, extracted ring, `lane_short` |
| Bits compared after lock, short route | at least 127 | 131 | 131 | 131 | schematic, extracted ring, `lane_short` |
| Energy in short mode (stretch) | at most 8 pJ/bit, at tt | 4.20 | 3.69 | 4.55 | schematic, extracted ring, `lane_short` |
| Eye width at 120 mV, short route | printed | 0.893 | 0.848 | 0.919 | schematic, extracted ring, `lane_short` |
| Model eye width against the transistors', short route | printed | 0.5 | 2.5 | 0.5 | model and schematic, extracted ring, `lane_short` |
| Eye width from ref - 60 mV to ref + 60 mV, long route | printed | 0.626 | 0.604 | 0.601 | schematic, extracted ring, `lane_long` |
| Decision instant against that eye's centre, long route (project row) | within +/-0.08 UI | -0.040 | -0.033 | -0.063 | schematic, extracted ring, `lane_long` |
| Eye width from ref - 60 mV to ref + 60 mV, short route | printed | 0.641 | 0.509 | 0.723 | schematic, extracted ring, `lane_short` |
| Decision instant against that eye's centre, short route (project row) | within +/-0.08 UI | -0.027 | -0.053 | -0.042 | schematic, extracted ring, `lane_short` |
| SPD early and late apart, share of compared periods, long route (project row) | at least 0.9 | 1.00 | 1.00 | 1.00 | schematic, extracted ring, `lane_long` |
| SPD early and late apart, share of compared periods, short route (project row) | at least 0.9 | 1.00 | 1.00 | 1.00 | schematic, extracted ring, `lane_short` |
| Receiver pad stress on a 1.8 V device, long route (project row) | at most 1.95 V | 1.936 | 1.854 | 2.009 (missed) | schematic, extracted ring, `lane_long` |
| Receiver pad stress on a 1.8 V device, short route (project row) | at most 1.95 V | 2.018 (missed) | 1.892 | 2.161 (missed) | schematic, extracted ring, `lane_short` |
| Ring at DAC code 0 | at most 540 MHz | 329.0 | 268.5 | 413.7 | extracted, `ring` |
| Ring at DAC code 255 | at least 660 MHz | 933.4 | 718.2 | 1208.0 | extracted, `ring` |
| Ring at DAC code 255, -40 C and 105 C (ring's own configuration) | at least 660 MHz | 956.4, 905.1 | 738.3, 718.7 | 1210.8, 1125.7 | extracted, `ring_top` |
| Largest DAC step in 540 to 660 MHz | at most 1.0% | 0.64 | 0.34 | 0.81 | extracted, `ring` |
| Smallest deskew step | at least 8 ps | 11.2 | 14.0 | 8.76 | schematic, `deskew` |
| Largest deskew step | at most 25 ps | 13.6 | 17.0 | 11.2 | schematic, `deskew` |
| Deskew range | at least 260 ps | 1475 | 1873 | 1189 | schematic, `deskew` |
| SPD dead band, rising tap (project row) | 35 to 50 ps | 39.1 | 43.8 | 37.5 | schematic, extracted ring, `spd` on its own ring's tap |
| SPD dead band, falling tap (project row) | 35 to 50 ps | 39.1 | 45.3 | 37.5 | schematic, extracted ring, `spd` on its own ring's tap |
| SPD early instant, falling tap against rising (project row) | within +/-10 ps | -32.8 (missed) | -31.3 (missed) | -39.1 (missed) | schematic, extracted ring, `spd` on its own ring's tap |
| SPD dead band at -40 C, rising and falling tap, and edge skew (project rows) | 35 to 50 ps, +/-10 ps | 37.5, 37.5, -50.0 (missed) | 37.5, 40.6, -43.8 (missed) | 37.5, 37.5, -39.1 (missed) | schematic, extracted ring, `spd` at -40 C |
| Sampling phase after training, worst of 16 lanes, long route | at most 0.08 UI | 0.035 | 0.042 | 0.054 | model, `model` |
| Reset to trained, lane 3 open and repaired | at most 3,000 clocks | 1748 | 1749 | 1682 | model, `model` |
| Margin each side at 1e-12 (stretch) | at least 0.15 UI | 0.180 | 0.160 | 0.167 | model estimate, `model` |
| Forwarded clock at 0.8 x f(0) flagged | flag set | 1 | 1 | 1 | model, `model` |
| Logic bench failures, cases | 0 failures, at least 5 cases | 0 of 30 | | | model on `model/params_tt.txt`, `logic` |
| Unknown outputs after reset, both tops | 0 | 0 | | | Icarus, `logic` |
| Slicer offset, untrimmed, sigma of 30 samples (reported) | sigma at most 20 mV (plan) | 8.20 mV | | | schematic, `slicer` (tt only) |
| Long route loss at 600 MHz | 6.0 to 6.5 dB | 6.25 | same | same | route model, `route_long` |
| Long route far-end crosstalk, each neighbour | -20 to -19 dB | -19.50 | same | same | route model, `route_long` |
| Short route loss at 600 MHz | 1.2 to 1.4 dB | 1.30 | same | same | route model, `route_short` |
| Short route crosstalk, each neighbour, worse of near end and far end | -30 to -29 dB | -29.50 (near end) | same | same | route model, `route_short` |
| Ladder coupling kl/kc, long and short route | at least 1 | 1.10, 1.10 | same | same | route model, `route_long`, `route_short` |
| Drawn area of the ring (reported) | none | 1258 um2 | | | layout, LVS of both configurations |
| Logic flow: setup slack, worse of ss, 1.60 V at 100 C and -40 C, 10.8 ns, 5% derate | at least 0 ns | +0.056 | | | both tops, ORFS sky130hd, extracted routing, `flow` |
| Logic flow: hold slack at those corners | at least 0 ns | +0.151 | | | both tops, extracted routing, `flow` |
| Logic flow: setup slack at ff, 1.95 V, -40 C, 6.0 ns | at least 0 ns | +1.278 | | | both tops, extracted routing, `flow` |
| Logic flow: hold slack at ff, 1.95 V, -40 C | at least 0 ns | +0.127 | | | both tops, extracted routing, `flow` |
| Logic flow: derate, longest word-clock period | at least 5%, at most 13.333 ns | 5%, 13.333 ns | | | both tops, extracted routing, `flow` |
| Logic flow: DRC and antenna violations after routing | 0 | 0, 0 | | | both tops, extracted routing, `flow` |
| Cell area of the logic after routing (reported) | none | 309,656 um2 | | | benilo_rx 271,751 and benilo_tx 37,905 um2, extracted routing, `flow` |

The lane rows come from a transient of 154 bits (about 128 ns) after the operating point, of
which 131 bits were compared after 20 settling bits; no error rate is claimed from it. The eye
width counts every bit of the victim's waveform at rxin. The model's eye is taken over the same
bits and neighbour streams, so the agreement row compares like with like. Figures outside the
limit's corner (eye width at tt and ff_cold, energy at ss_hot and ff_cold) are printed for
reference only. The ring rows and the slow-corner eye width are specified on the extracted ring,
and are judged on it. `signoff/ilo_ring.toml` ends SIGNOFF PASS: DRC clean in KLayout's deck
and Magic's full rules, LVS matched (75 merged devices, 13 ports), ring_fmax_drawn met, and its
layout fault caught. `signoff/benilo.toml` ends SIGNOFF OPEN: 44 of its 48 rows are met (the
eight flow rows and the six route rows among them) and its three faults are caught, and the four
rows that are missed stand in `signoff/pending` with their figures. They are the SPD's edge skew
on its own ring's tap, at each corner and at -40 C, and the receiver pad's stress on the short
route at tt and ff_cold and on the long route at ff_cold. `signoff/pending` also lists the project's own open
parts and the design-review findings not yet repaired. The lock check was not applicable in that
clone, which had no shared folder beside it; the lock was copied into the project before the
first run of this work.

Against the CI run of commit 32fdf14, the SPD's split is met at every corner on both routes,
where it was 0.00 at five of the six: the parameter file's SPD instants now come from the ring's
own tap at the lock band's middle, a pair for each tap edge, and the SPD reference passes a
crossing within 8 codes of code 0, so that at ss_hot the trained SPD deskew is 67 and 66 rather
than 3 and 2 (Design failures, SPD timed on a tap step and on its first clock edge, and SPD
reference set next to code 0). The spd bench now runs its own ring instead of a 1 kohm tap step,
and there its edge skew misses +/-10 ps at every corner and at -40 C (it was +1.2 to +3.9 ps on
the step); its dead bands stay within 35 to 50 ps and equal the model bench's at each corner
(39.06, 43.75/45.31 and 37.50 ps). The trained decision instants moved by up to 0.055 UI (the
short route at ss_hot, on its other tap edge, from +0.002 to -0.053 UI against the eye at ref),
all inside +/-0.08 UI; every other lane, model and block row is unchanged to its printed digits
or moved by less than its margin. The spd bench found the ss_hot lock band's middle at DAC 166,
where training on the model set 169.

A short transient proves no low error rate. The PRBS rows count the bits simulated and no error
rate is claimed from them. ngspice's devices are silent in transient, so the transistor eye has
no random jitter or noise in it. The model's margin at 1e-12 is an estimate that assumes 6 ps
rms of random jitter on every sampling instant and 5 mV of supply wander after training.

## Theory of operation

### Data path

tx_mux retimes the even and odd half-rate bits in two latches and sends the even bit while the
TX clock is high and the odd bit while it is low. tx_driver has eight segments, each with a
series poly resistor for linearity and two half legs whose stagger sets the pad edge. Segments 0
and 1 are 200 ohm each and drive the short route alone, at about 100 ohm, and segments 2 to 7 are
600 ohm each. With all eight on it is a 50 ohm source into the 50 ohm route, and the terminated
far end sits near 0.75 V high at tt. On the unterminated short route the pad swings from rail to
rail. Both pads carry the same pair of kit ESD diodes,
about 200 fF. rx_pad adds a switchable 50 ohm poly termination and feeds both slicers. Each
slicer is a PMOS-input StrongARM latch with a NAND latch behind it, and samples on the rising
edge of its own clock. It decides about 94 ps after its clock crosses mid-rail at tt.

### Package routes

Each route is a ladder of 0.5 mm sections of five coupled lines (the victim, its two neighbours
and the clock pair), with a dc resistance, four skin cells and one Debye dielectric branch in
every section (`package/long_route.sp`, `package/short_route.sp`). Only the external inductance
is coupled, with kl at 1.1 times kc as in any microstrip or stripline, and the skin cells'
internal inductance is not. At 600 MHz that internal inductance is about twice the external
(0.77 against 0.41 nH/mm on the long route), so the far-end crosstalk stays capacitive even with
kl above kc, and it grows with kc and with the line's delay. `scripts/fit_routes.py` fits the skin
cells to rdc sqrt(1 + f/f_onset) within 5% from 1 MHz to 30 GHz, sets the onset for the loss and
kc for the crosstalk on the bench's own deck, and reproduces the committed values.

| Route | z0 above the skin corners | er_eff | rdc | Skin onset | kc | kl | Fitted to |
|---|---|---|---|---|---|---|---|
| long, 25 mm, terminated | 50 ohm | 6 | 0.8 ohm/mm | 34.5 MHz | 0.4446 | 0.4891 | 6.25 dB loss, -19.5 dB far end |
| short, 5 mm, open | 35 ohm | 4 | 0.8 ohm/mm | 39.4 MHz | 0.2738 | 0.3012 | 1.30 dB loss, -29.5 dB near end |

The route benches run the ladder in ngspice's .ac at 600 MHz with 50 ohm at every port, and read
kc and kl back from the elements of the simulated netlist. Both routes print the same figures,
here from the route models in the CI run of commit 32fdf14 (Results):

| Figure at 600 MHz | Long route | Short route |
|---|---|---|
| Loss (loss_db) | 6.25 dB | 1.30 dB |
| Near-end crosstalk, each neighbour (next_db) | -14.55 dB | -29.50 dB |
| Far-end crosstalk, each neighbour (fext_db) | -19.50 dB | -36.57 dB |
| Worse of the two ends (xtalk_db) | -14.55 dB | -29.50 dB |
| kl/kc, lowest of both neighbours and the pair (kl_over_kc) | 1.10 | 1.10 |

The long route is judged on its far end, where its terminated receiver sees crosstalk. The short
route is judged on the worse of its two ends, since its open far end returns the near-end wave
to the receiver. A 5 mm line with kl at or above kc reaches at most about -31 dB at its far end,
which is why the far end alone cannot be the short route's figure. The long route needs er_eff 6
(8.2 ps/mm) to reach -19.5 dB with kc below 0.45, which keeps 11% of the self capacitance to
ground. That is a higher permittivity than a typical organic build-up film's, and it is what the
specification's -20 dB over 25 mm asks of a line whose inductive coupling is at least its
capacitive. `tests/test_routes.py` checks each route's pulse response against an inverse FFT of
its S21 (peak error 5.5e-4 and 3.9e-3 of a 1 V pulse, peak within 2 and 3 ps). The route plot
under Plots shows loss and both ends' crosstalk of both models over frequency.

### Clock path

The forwarded clock is a lane that sends 1010 (and 0101 on its complement), so its launch
matches the data exactly. clk_rx turns the ground-referenced pair into a full-swing clock that
injects into stage 0 of ilo_ring. The ring's current comes from ring_dac, an eight-bit binary
DAC plus a base current whose reference is a poly resistor inside the cell. phase_mux selects
one of the eight taps for all 17 lanes, with clkb taken from the tap 180 degrees away, and
drives the lane clock wire. deskew delays the clock pair by code in steps of about 12 ps at tt.

The SPD samples ring tap 0 with two sense-amplifier flip-flops, clocked by clk_rx's output through
its own deskew (spd_code). The tap passes a minimum inverter and a buffer that gives both samplers
a complementary pair, so a rising and a falling tap edge are sampled at the same instant. The late
flip-flop's clock passes a fixed delay of about 42 ps, the dead band, made by inverter chains of
the same devices in both clock paths with no resistor or capacitor in either, so it holds with
the passives crossed against the transistors. Each output holds its decision for a whole period.
Every other ring tap carries an spd_dummy with the same first two stages, so the eight phases see
equal load.

### Ring layout

ilo_ring is the one drawn block. `layout/ilo_ring.tcl` places the kit's transistors through
Magic's sky130 device generator at the schematic's sizes and draws every wire, tap and via by
hand-placed rectangles; `make layout` runs it and writes the layout and its GDS. From the bottom
up, a substrate tap rail (vss) lies under three rows of nfet tails, then come the nfet switch row,
a channel of metal2 tracks, the pfet switch row, two rows of pfet tails and the nwell tap rail
(vdd). The bias mirror sits at the left end, with supply straps on metal3 at both ends.

Each stage is one 9 um slice, drawn by the same procedure, with its two halves mirrored about the
slice centre. The stages are placed in the order 0, 1, 3, 2, so that no tap spans more than two
slices, and every tap track is drawn as long as the longest one (about 20 um) at a 0.75 um pitch.
The main and latch switches of each half share one metal1 vertical for the gates of their nfet
and pfet, which crosses the channel to the tap it listens to. Sources and drains leave every
device on metal2 strips and reach their tails on metal3 verticals. The injection devices and their
dummies sit at every tap as in the schematic: the dummies' gates on a vss track and stage 0's on
the injn and injp tracks at the bottom of the channel.

![Drawn ring: metal1 hatched blue, metal2 orange, metal3 cyan, poly red, diffusion green, taps light green](doc/ring_layout.png)

The picture is drawn from the GDS of `make layout` by `scripts/plot_ring_layout.py` with the
klayout module (`make ring-plot`). The drawn ring takes 1,258 um2 (area_ring, from the sign-off's
LVS). Magic finds 9.9 to 10.3 fF of wire on each tap, 35.6 fF on ibias and 40.7 fF on nbias.

The sign-off extracts the ring with capacitance only, and every bench that holds the ring (ring,
ring_top, model, lane_long and the characterisation inside them) simulates that extraction in
place of the schematic, which for the figures under Results was Magic's own netlist. Magic draws
each finger as a device of its own (251 against the schematic's 75), so `make ring-merged` folds
fingers of the same model, nets, width and length into one device with `m` and summed junction
terms (`layout/merge_fingers.py`), keeps every wire capacitor (279.2 fF in both), and writes
`layout/ilo_ring_merged.spice`, which `signoff/benilo.toml` names as the ring's extraction and
`signoff/ilo_ring.toml` does not, so ring_top still runs Magic's netlist. On 22 December at tt and
ss_hot, outside the sign-off, the ring deck gave the same f(0), f(128), f(255) and largest step on
both netlists to 0.01% (329.06, 772.04, 933.95 MHz and 0.640% at tt, 269.02, 605.94, 718.77 MHz
and 0.341% at ss_hot) in 38.4 and 75.2 s of CPU against 72.8 and 143.6 s. The characterisation's
free-running ring deck at codes 0, 128 and 255, run for 100 ns and timed over its 10th to 20th
rising edges, agreed to 0.01% at both corners in 27.1 and 21.9 s of CPU against 50.1 and 42.5 s.
The merged netlist was not compared at ff_cold, where the free-running ring on both netlists
differs by about 0.1%, which is the agreement to assume at that corner.

The wire slows the ring by about a quarter, so its schematic, which now carries no wire
estimate, runs far faster than the extraction. With the first sizes (a bias diode of 6 units) the
extracted ring ran below 650 MHz at ss, 1.71 V, -40 C, so the diode is now 3 units and every tail
carries twice its former share of the DAC current (Design failures, Ring layout). The table
compares both netlists with the final sizes. The schematic figures are from ngspice runs of the ring and ring_top decks on
20 December outside the sign-off; the extracted ones are from the sign-off run under Results.
The schematic alone would miss ring_fmin at ff_cold and ring_step at tt and ff_cold; the rows are
specified, and met, on the extraction.

| Row | Limit | Schematic, tt / ss_hot / ff_cold | Extraction, tt / ss_hot / ff_cold |
|---|---|---|---|
| ring_fmin, f(0) (MHz) | at most 540 | 446.6 / 365.0 / 560.6 | 329.1 / 268.5 / 413.9 |
| ring_fmax, f(255) (MHz) | at least 660 | 1274.0 / 974.4 / 1658.8 | 934.0 / 718.6 / 1208.7 |
| ring_step, largest step in 540 to 660 MHz (%) | at most 1.0 | 1.004 / 0.74 / 1.14 | 0.64 / 0.34 / 0.81 |
| ring_fmax_drawn, f(255) at -40 C and 105 C (MHz) | at least 660 | 1322.4, 1221.4 / 1028.2, 975.3 / 1663.2, 1512.0 | 956.9, 905.6 / 738.7, 719.1 / 1211.6, 1126.5 |

### Tuning and training

benilo_rx runs on clk_word, the ring divided by eight, and counts it over four periods of the
received clock divided by 64. A count of 32 +/-1 means the ring runs at the injected frequency.
The SPD never decides lock, because its samplers toggle near the crossing in a locked ring.
After clock detect, a binary search of the DAC finds a locked code, two more binary searches find
the lowest and the highest locked code, and dac_code is set to their midpoint, which centres the
ring in its lock range. A band whose midpoint lies within 16 codes of either end flags the
forwarded clock as out of range. spd_code is then swept until each sampler flips, and set to the
middle of the two flips; a crossing whose middle lies within 8 codes of code 0 is passed, and the
sweep goes on to the next crossing half a period later, of the other polarity, so that tracking
has room on both sides (at ff_cold's 8 ps step that crossing lies at most 112 codes up, 15 below
the end). dac_code is frozen through the eye search and word alignment. In data
mode it steps by one only after both samplers agree on the same side through two runs of 64
words, and the count keeps running as a watchdog that restarts training.

The phase and deskew codes hold only near the supply at which training ran, because the receive
clock path moves against the data by about 70 ps for 20 mV at tt and by up to 101 ps at ss_hot
(supply-drift run, schematic blocks with the extracted ring, Block figures), and data-mode
tracking steers only the DAC. A 5% supply change after training fails the long-route lane with
no flag, so you must restart training after the supply moves by more than 20 mV, the largest
change of the supply-drift run, whose largest move lies inside the 175 ps from the trained point
to the nearer edge of the sampling window at ss_hot (`make margin`, the same blocks, Sampling
window at ss_hot; the window was not run at tt or ff_cold).

Every training begins with a sideband PRBS command and a lane-map reset. The eye search scans
the eight phases, sweeps every lane's deskew in steps of four codes, searches both edges code by
code and sets every lane to the centre of its error-free window. benilo_tx then sends the framing
word 0x00FF in one word of every eight, each lane finds its bit rotation, and the lanes take word
delays of 0 to 3 that line the framing words up. A lane with no eye, no failing code or no framing
word is broken: benilo_rx sends REMAP with its number, both lane maps shift it and every lane
above it onto the spare, and a PRBS7 verify follows. The PRBS7 checkers also count any run of
more than seven equal bits as an error, since an open lane reads all zeros. The registers of both
tops, their flags and the sideband are described under Registers.

### Model and characterisation

The model (`model/`) is a real-number SystemVerilog model of every block and both routes, run
under Verilator. The slicer input of every lane at every sampling instant is the superposition of
the victim's own rising and falling step responses and both neighbours' crosstalk responses over
the lane's launched bits. The ring follows Adler's equation: locked, its phase moves with the
detuning, and outside the lock range it is pulled and beats. Its free-running frequency follows
the DAC table with the measured settling time constant. Every sampling instant carries 6 ps rms
of random jitter from a fixed seed, and lane route delays are spread over +/-80 ps with a fixed
seed (lane 8, which stands for the transistor slice, has none).

The characterisation (`benches/characterise.py`) writes one parameter file at a corner from about
fifteen ngspice runs a route of the transistor blocks, two side by side: the step and crosstalk
responses of the route, the ring's frequency against code with clk_rx in its real idle state, the
DAC's settling, the lock range and locked phase against detuning, the tap spacing, the clock-path
latency, the deskew delay against code, the slicer's decision instant and the SPD's sampling
instants. The SPD's instants are taken on ring tap 0 as the first route's clock-path run records
it, one rising and one falling edge of it replayed into the SPD on the second edge of the SPD
deskew's clock, so the tap buffer sees the ring's own slopes and the samplers a running clock;
the parameter file holds a pair for each tap edge (`spd_early_rise`, `spd_late_rise`,
`spd_early_fall`, `spd_late_fall`), and the model's SPD takes the pair of whichever tap edge lies
nearer its instant. Each measured block has its own module in `benches/characterisation/` (steps, ring,
lock, clock_path, deskew, slicer, spd); `common.py` holds what the slicer and SPD modules share,
the record of one clock edge, its replay and the bisection's instant, and `parameter_file.py`
writes and reads the file. Every
parameter names the run that made it. The runs that the forwarded clock's own route changes (the
clock path, the lock sweep and the slicer's decision instant) run on each route's clock pair,
route and pads, and their parameters carry the route's name (`long_lock_below`,
`short_mux_delay`), as the step responses do. Each route's clock-path run sits at the middle of
that route's lock band in DAC codes, from the ring table and the lock sweep, which is the code
that training picks, so that its latencies and tap edges hold at the trained code; it waited for
nothing but the ring table before, at the code nearest 600 MHz on the free-running ring (76 at tt
against the trained 81, where the tap's falling edge lies about 20 ps from the duty cycle taken
at 76, design-review finding 52). The ring's decks carry the lane's tap loads and the merged
extraction of the drawn ring.

Each model and lane bench characterises for itself in its own run folder, and only the route that
its figures use: lane_long and the model bench the long route, lane_short the short one. The
model is given the routes that a bench runs (`+routes=long`, `short` or `long,short`) and asks
only for their parameters; with one route loaded it runs that route in either mode, since the
logic leaves reset in long mode and is switched to short mode by its registers. Each bench prints
`characterisation_s` and `characterisation_cpu_min`. `model/params_tt.txt` is the file of the
typical corner with both routes, generated by `make params` and committed for the logic bench,
whose mode-change case trains on the long route and then on the short one.

`model/budget.py` keeps the crosstalk and jitter budget at 1e-12: the deterministic eye of the
model channel with both neighbours at their worst, 6 ps rms of random jitter (Q = 7.03), half a
deskew step, the trained sampling error and the supply-drift term.

#### Cost of the characterisation

The characterisation log gives each job's ngspice CPU, counted by `wait4` on its own processes,
and the sum over the jobs. Each cut below was compared once with an uncut characterisation of each
route on its own clock (schematic blocks with the extracted ring, the lane's tap loads on every
ring deck) at tt, ss_hot and ff_cold, by running the block concerned alone. A parameter's
tolerance is what the model can take without a visible change. For a time it is half a deskew
step at the corner (4.7 ps at ff_cold, 5.8 ps at tt, 7.5 ps at ss_hot), below which no trained
code moves by more than one step. For the ring table it is 0.1%, since 0.6 MHz moves the locked
phase by about 1 ps. A lock edge must stay inside the uncut sweep's own bracket, which was up to
35 MHz wide, and the DAC's settling time constant within 10% of its value (21.0 ns at tt, 28.1
at ss_hot and 15.7 at ff_cold, so within 2 to 3 ns). The CPU figures come from a machine shared with other work, where the
same deck took 39 s in one run and 59 s in another, so you should read them to about 20%.

| Cut | ngspice CPU of the block a run, uncut, then cut | Largest parameter change | Adopted |
|---|---|---|---|
| Lock sweep in steps of about 25 MHz to the first code that its lock test calls unlocked, each edge then bisected to 3.5 MHz | tt 60-61 s, 80-84 s; ss_hot 104-117 s, 71-73 s; ff_cold 64-65 s, 111-123 s | lock_below -15.4 MHz at ff_cold, inside the uncut bracket of 113 to 148 MHz; latency_centre 0.4 ps | yes, for edges known to 3.5 MHz at more CPU at tt and ff_cold |
| Ring table runs that stop at their own last measured edge | 45-66 s, 24-33 s | ring_freq 2.5 kHz | yes |
| SPD and slicer bisections on a recorded copy of their loaded clock edge | 34-39 s, 25-27 s | spd_late -4.7 ps and spd_early -3.5 ps at ss_hot, 1.2 ps elsewhere; slicer_decision 0.8 ps | yes |
| Deskew run with 4 fF on each clk_rx output in place of a free-running ring | 28-59 s, 16-21 s | SPD deskew delay at code 0, -2.0 ps at ff_cold | yes |
| DAC settling run of 60 ns in place of 80 ns | 15-26 s, 11-19 s | dac_settle +2.1% at ff_cold | yes |
| Step and crosstalk runs | not cut, since each already ends at its 44th bit, the response's last sample | none | no |

With every cut, a characterisation of one route on its own clock took 211 s of ngspice CPU at tt
on the long route and 204 s on the short one, 193 s and 180 s at ss_hot, and 257 s and 270 s at
ff_cold, against 240, 236, 279, 280, 313 and 273 s uncut on the same machine, each in about 70 s
on three threads. Its parameters moved from the uncut ones by no more than the block runs above
had shown. Both sides of the lock sweep together are now the largest cost at every corner (71 to
124 s), followed by the clock path (19 to 30 s).

Three changes of the circuit or of a measurement, not cuts, were compared apart, each on the ring
table's runs at codes 0, 128 and 255 outside the sign-off (schematic blocks, the drawn ring's
extraction):

| Change | Compared with | Effect |
|---|---|---|
| The lane's tap loads (the SPD and seven dummies) on the ring decks of the characterisation | the same decks without them, Magic's netlist, periods 10 to 20 | the ring 4.0% slower at code 128 at tt (731.2 against 761.5 MHz) and 3.9% at ss_hot (583.8 against 607.3 MHz), as the lane runs it |
| The ring's merged extraction (75 devices, 279.2 fF of wiring, `make ring-merged`) in every bench that holds the ring | Magic's netlist (251 devices, the same capacitance) | the ring bench's f(0), f(128), f(255) and largest step equal to 0.001 MHz at tt and ss_hot, at about half the CPU (38 against 73 s at tt, 75 against 144 s at ss_hot) |
| The ring table timed over four periods after seven rising edges, in place of two after one | four periods after fifteen edges | the old timing up to 0.9% off (686.7 against 692.9 MHz at code 255 at ss_hot), the new one within 0.03% at every corner |

With all of these, a characterisation of one route cost 3.2 to 6.1 CPU-minutes in the CI run of
commit f2b4cf1 (every bench at once, two runs side by side) at the 20 ps step. With the
clock-path run at the 5 ps step it cost 9.4 to 12.7 CPU-minutes in the CI run of commit 32fdf14
on a slower machine, and the lane transient 21.4 to 26.6 (Benches).

The SPD's instants on the replayed ring tap (eleven runs of four SPDs, one for each sampler and
tap edge, each run 3.2 ns) cost 83.8 s of ngspice CPU at tt on the long route in a model bench
run beside a whole CI run on the same machine, against 27.0 s for the step's bisection that they
replace, and 150 to 152 s in the lane_long and lane_short runs at tt that checked this work (the
two benches and the model bench side by side). They wait for the first route's clock-path run,
which waits for the lock sweeps, so a characterisation of one route at tt took 332 to 353 s of
wall time against 154 s before, and 7.5 to 8.0 CPU-minutes, over the 6 that the budget under
Benches allows; the whole CI run restates it.

### Logic implementation

Both controllers go through the kit's stock OpenROAD flow (ORFS, sky130hd) by one short script,
`flow/run.py`, which is the sign-off's `flow` bench and also runs alone with `make flow`. The ring and benilo_rx share the slice's process, supply and
temperature, so clk_word is timed at each Liberty corner at the period of the ring's top
frequency under matching conditions:

| Liberty corner | Ring's top that it meets (extracted) | clk_word timed at |
|---|---|---|
| slow: ss, 1.60 V, 100 C | 719.1 MHz at ss, 1.71 V, 105 C | 10.8 ns |
| cold: ss, 1.60 V, -40 C | 738.7 MHz at ss, 1.71 V, -40 C | 10.8 ns |
| fast: ff, 1.95 V, -40 C | 1211.6 MHz at ff, 1.89 V, -40 C | 6.0 ns |

The flow repairs timing at the three corners together at 10.8 ns, with a 5% derate early and late,
and its final report gives the worst slack at the slow and cold corners. The routed design is
then timed again at the fast corner alone with clk_word at 6.0 ns, in an OpenSTA session of its
own (`flow/fast_corner.tcl`), because OpenSTA here crashes when a clock is made again in the
flow's session. clk_fwd is timed at 1.667 ns, asynchronous to clk_word with its two-flop
synchroniser declared, and its half-rate clock is declared once the clock tree is built.
benilo_tx times clk_tx_word at 13.333 ns at every corner. The sideband and SPD inputs are
asynchronous on both sides. Port budgets follow the clock tree, and the tree is repaired after it
is built. The script's slow figures are the worse of the slow and cold corners.

Some registers of benilo_rx are copied into every lane to split a 17-lane fanout, and
`flow/keep.tcl` keeps the copies apart in synthesis. They are the eye search's step (5 bits),
state (4 bits), three strobes of its last words and the strobe of its apply word, and the
checkers' source select. The one-bit
sets are unpacked arrays, because the keep attribute holds a cell but not its width, and
synthesis merged a packed vector of 17 equal bits into one flop. After synthesis the script counts
the flops of every set in the netlist and stops the flow when a set does not hold one flop for
each lane and bit (85, 68, and 17 for each of the five one-bit sets). The fast session writes the
period of every clock that it timed, and the script fails when clk_word is not at 6.0 ns or
clk_tx_word not at 13.333 ns.

The figures under Results come from the `flow` bench of the CI run of commit 32fdf14 (Results),
which ran both tops at once, benilo_rx on eight threads (60.8 minutes, beside every other bench)
and benilo_tx on two (19.3 minutes). Both tops are extracted after detailed routing (OpenRCX) and timed on that
extraction:

| Top | Setup, ss 100 C / -40 C (ns) | Hold, ss 100 C / -40 C (ns) | Setup, hold at ff (ns) | DRC, antenna | Cells' area (um2), utilisation |
|---|---|---|---|---|---|
| benilo_rx, clk_word 10.8 ns (6.0 ns at ff) | +0.327 / +0.009 | +0.221 / +0.154 | +1.284, +0.113 | 0, 0 | 271,814, 48% of a 756.1 um die |
| benilo_tx, clk_tx_word 13.333 ns | +4.578 / +3.340 | +0.297 / +0.179 | +7.740, +0.127 | 0, 0 | 37,905, 42% of a 305.8 um die |

benilo_rx's worst setup path at ss, 1.60 V, -40 C runs from the eye search's registered reference
width into a lane's centre (+0.009 ns), and its worst hold check is the reset's removal at the
fclk synchroniser (+0.154 ns); the clk_fwd divider's toggle flop meets 1.667 ns with +0.225 ns
there. Eight attempts led to this close (Design failures, Logic flow): with the eye search's
strobe copies kept as 17 flops each, the apply word's results and the status lane select needed a
register of their own. The cold corner's setup margin is thin, and a change of benilo_rx can lose
it.

![Routed benilo_rx](doc/routed_benilo_rx.png)

![Routed benilo_tx](doc/routed_benilo_tx.png)

The pictures are drawn from the GDS of the recorded `make flow` run on commit 4b69b52 by
`scripts/plot_routed.py` with the klayout module, before the strobe copies were split; they were
not drawn again.

The package routes in `package/` are models of the package, not IP: coupled RLGC ladders of
0.5 mm sections (victim between two neighbours, and a clock pair) with a skin branch and a
dielectric branch in every section.

## Registers

Each controller has a small synchronous register port: `reg_we_i`, `reg_addr_i[3:0]`,
`reg_wdata_i[15:0]` and `reg_rdata_o[15:0]`. A write takes effect on the rising edge of the
controller's word clock (`clk_word_i` on benilo_rx, `clk_tx_word_i` on benilo_tx). Read data
is registered: the word of the address present at one rising edge appears after that edge, so
you hold the address for one clock before you sample the data. On benilo_rx the selected lane's
words (0x8 and 0x9) pass two more registers and follow a change of lane_sel two clocks later.
Addresses that are not listed read as zero. Flags are sticky: any event sets its bit, and you clear
it by writing a one to it.

### benilo_rx

After reset, benilo_rx trains on its own in the long-route mode. You can restart training at any
time, and a change of `term_en` restarts it as well, because the clock amplitude, the injection
strength and the eye all move with the route mode. The override fields are for the lab and are
off after reset.

| Address | Field | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|
| 0x0 | restart | 0 | W | 0 | Writing 1 restarts training from the sideband PRBS command |
| 0x0 | term_en | 1 | RW | 1 | Route mode on `term_en_o`: 1 long (terminated), 0 short |
| 0x0 | track_sign | 2 | RW | 0 | Inverts the direction of the data-mode DAC step, for a ring whose phase moves the other way |
| 0x0 | track_hold | 3 | RW | 0 | Holds the data-mode tracking loop (the code and the watchdog keep running) |
| 0x1 | lane_sel | 4:0 | RW | 0 | Physical lane (0 to 16) shown at 0x8 and 0x9 |
| 0x2 | dac_value | 7:0 | RW | 0 | DAC code used while dac_override is set |
| 0x2 | dac_override | 8 | RW | 0 | Drives `dac_code_o` from dac_value |
| 0x2 | phase_value | 11:9 | RW | 0 | Phase used while phase_override is set |
| 0x2 | phase_override | 12 | RW | 0 | Drives `phase_sel_o` from phase_value |
| 0x3 | flags | 11:0 | W1C | 0 | Sticky flags, listed below |
| 0x4 | state | 3:0 | RO | 0 | Sequencer state, listed below |
| 0x4 | trained, locked, tuned | 4, 5, 6 | RO | 0 | Data mode, the last count was 32 +/-1, tuning has finished |
| 0x4 | broken_lane, sb_busy | 14:10, 15 | RO | 16, 0 | Lane moved onto the spare (16 for none), sideband request in progress |
| 0x5 | dac_code, count | 7:0, 15:8 | RO | 128, 0 | DAC code and the last count of word clocks over four periods of fclk/64 |
| 0x6 | band_low, band_high | 7:0, 15:8 | RO | 0 | Lowest and highest locked code of the last lock band |
| 0x7 | spd_code, phase_sel | 6:0, 10:8 | RO | 0 | SPD deskew code and the common phase |
| 0x8 | deskew, broken, slip, delay | 6:0, 7, 11:8, 13:12 | RO | 0 | For the selected lane: deskew code, broken, bit slip and word delay |
| 0x9 | errors | 15:0 | RO | 0 | PRBS7 error words of the selected lane in the last verify (saturating) |
| 0xA | train_words | 15:0 | RO | 0 | Word clocks from the start of the last training to data mode (saturating) |


Flags at 0x3:

| Bit | Flag | Set when |
|---|---|---|
| 0 | detect | A 64-word window sees fewer than four edges of fclk/64, or a gap of 16 words (clock detect retries) |
| 1 | acquire | The binary search of the eight DAC bits ends without a locked code |
| 2 | range | The lock band midpoint lies below code 16 or above 239 |
| 3 | spd | The SPD reference sweep reaches code 127 without both samplers flipping |
| 4 | tune | The tuning state times out, or a lock probe sees no fclk/64 edge for 63 words |
| 5 | sideband | A sideband request gets no complete handshake within 255 words |
| 6 | eye | The eye search state times out |
| 7 | align | The bit slip state times out |
| 8 | repair | More than one lane is broken |
| 9 | verify | The PRBS7 verify sees an error on one of the 16 data lanes |
| 10 | lock_lost | The data-mode watchdog counts outside 32 +/-1, which restarts training |
| 11 | clock_lost | The data-mode watchdog sees no fclk/64 edge for 16 words, which restarts training |


Sequencer states at 0x4:

| Value | State |
|---|---|
| 0, 1 | Start, sideband PRBS command and lane-map reset |
| 2 | Clock detect |
| 3 | Ring tuning (acquisition, lock band, SPD reference) |
| 4 | Eye search |
| 5, 6 | Sideband FRAME command, bit slip and word delay |
| 7, 8 | Repair decision, sideband REMAP (or PRBS when no lane is broken) |
| 9 | PRBS7 verify on the mapped, aligned lanes |
| 10, 11 | Sideband DATA command, 16 words for the verify traffic to leave the receive path |
| 12 | Data mode |
| 13 | Stopped on a flag, until a restart or reset |


### benilo_tx

benilo_tx sends PRBS7 on all 17 lanes after reset and follows the sideband commands from then on.
Each lane has its own PRBS7 seed so that neighbours never carry the same bits.

| Address | Field | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|
| 0x0 | seg_en | 7:0 | RW | 0xFF | Driver segments on `seg_en_o`: all eight for the long route, two (0x03) for the short route |
| 0x1 | pattern_value | 1:0 | RW | 0 | Pattern used while pattern_override is set, coded as the sideband command |
| 0x1 | pattern_override | 8 | RW | 0 | Ignores the sideband pattern and sends pattern_value |
| 0x2 | flags | 0 | W1C | 0 | A REMAP command named a lane above 16 (the map is left without a remap) |
| 0x3 | pattern, broken_lane | 1:0, 6:2 | RO | 0, 16 | Pattern from the last command and the lane moved onto the spare |
| 0x4 | commands | 15:0 | RO | 0 | Sideband commands taken since reset |

## Modes

| Mode | term_en | Driver segments | Source | ref |
|---|---|---|---|---|
| Long route | 1 | all eight (seg_en 0xFF) | 50 ohm into the 50 ohm route | midway between ones and zeros at the centre of the characterised eye, about 0.37 V |
| Short route | 0 | 0 and 1 (seg_en 0x03) | about 100 ohm, rail-to-rail at the open far end | 0.55 V, the top of the slicer's range, for PMOS headroom at ss, 1.71 V, -40 C |

You select the mode with term_en in benilo_rx's register 0x0 and seg_en in benilo_tx's register
0x0. A change of term_en restarts training, since the clock amplitude, the injection strength
and the eye all move. On the short route the reference sits low in a swing of the full supply,
so its margin is the eye from ref - 60 mV to ref + 60 mV (0.51 to 0.72 UI at the three corners),
not the wider 120 mV eye about mid-swing. Training on the short route's own clock path puts the
decisions within 0.06 UI of that eye's centre (rows sampling_offset_ref_long and _short).

The unterminated short route rings past the rails at the receiver pad, through the neighbours'
crosstalk onto a victim held only by its own two segments: 1.908 and -0.218 V at tt. The kit
gives 1.95 V as the limit of its 1.8 V FETs (SkyWater SKY130 PDK documentation, Device Details,
1.8V NMOS FET and 1.8V PMOS FET, operating voltages where the SPICE models are valid), and the
lane benches print the pad's stress against it (pad_stress_v, the higher of the pad's peak and
vdd less its trough). The short route misses it at tt and ff_cold and the long route at ff_cold;
no setting of the driver alone meets it (Design failures), so both rows stand open.

## Results in detail

### Codes and energy

Codes that the logic found on the model at each corner and route, and that the transistor lane
ran on, from the sign-off run under Results:

| | Long, tt | Long, ss_hot | Long, ff_cold | Short, tt | Short, ss_hot | Short, ff_cold |
|---|---|---|---|---|---|---|
| DAC code | 81 | 169 | 50 | 81 | 169 | 49 |
| Phase | 3 | 3 | 2 | 3 | 0 | 2 |
| Lane 8 deskew code | 42 | 39 | 45 | 49 | 25 | 51 |
| SPD deskew code | 59 | 67 | 32 | 59 | 66 | 33 |
| ref (mV), from the characterisation | 382 | 371 | 395 | 550 | 550 | 550 |
| Lane supply, clock path supply (pJ/bit) | 12.3, 30.7 | 9.94, 25.6 | 14.9, 36.4 | 3.36, 13.5 | 2.94, 12.1 | 3.63, 14.7 |
| Decision against the centre of the 120 mV eye (UI) | -0.038 | -0.033 | -0.046 | +0.013 | -0.001 | -0.014 |
| Characterisation of the bench's own route, until its parameters were there (s) | 524 | 521 | 543 | 490 | 481 | 523 |

The clock path's energy is shared by 16 lanes in the energy rows. On the short route the
reference sits at 0.55 V in a swing of the full supply, so the error-free window at ref need not
lie at the centre of the 120 mV eye, and no row judges that offset there; with the short route
characterised on its own clock the trained decision lies within 0.06 UI of that centre at
every corner, where it lay 0.17 to 0.28 UI before it when the short route took the long route's
clock.

### Plots

![Eye at the slicer input, long route, tt](doc/eye_long_tt.png)

![Eye at the slicer input, long route, ss_hot](doc/eye_long_ss_hot.png)

![Eye at the slicer input, short route, tt](doc/eye_short_tt.png)

![Eye at the slicer input, short route, ss_hot](doc/eye_short_ss_hot.png)

![Training trace on the model, tt](doc/training_trace_tt.png)

![Bathtub at ss_hot, model](doc/bathtub_ss_hot.png)

The long-route eye at tt and the training trace are from the main job (`make lane`, see Quick
start; tt, schematic blocks with the extracted ring, on the model's codes), drawn by
`scripts/plot_eye.py` and `scripts/plot_trace.py`. The other three eyes are drawn by the same
script from the run folders of lane_short at tt and ss_hot and lane_long at ss_hot in the
clean-clone run of commit 4cdc1b4 under Results. The bathtub, from the model bench at ss_hot in
that run, is an
estimate by `model/budget.py` from the ss_hot parameters and trained sampling point, with 6 ps
rms of random jitter and 25 ps of supply drift assumed.

![Loss and crosstalk of both routes](doc/route_loss.png)

The route plot is drawn by `scripts/plot_routes.py` from ngspice AC runs of both package models, refitted with kl at 1.1 kc.

### Solver settings

The lane deck and the clock-path run of the characterisation simulate the clocks through the
whole clock path, and their edges move with the solver's largest time step. `make convergence`
ran both decks at tt on the long route on one set of trained codes, at largest steps of 20, 10
and 5 ps and relative tolerances of 2e-3 and 1e-3 (schematic blocks with the extracted ring,
merged as in the sign-off, on the refitted routes; the lane runs were simulated on commit
9509d18 and measured again by the sweep of commit db78d72 on decks equal to its own, as
`doc/convergence_tt.md` says). Each shift is the mean over the compared window against the 5 ps
run at 1e-3, with the largest single edge after it. Lane CPU is that of one ngspice run beside
five others.

| Largest step (ps) | reltol | sclk (ps) | sclkb (ps) | SPD clock (ps) | clock path: clk_rx, lane clock, tap 0 (ps) | Eye (UI) | Decision (UI) | Eye at ref (UI) | Decision at ref (UI) | SPD split | Pad high, low (V) | Errors | Lane CPU (min) | Clock path CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 20 | 0.002 | +13.2, +14.4 | +12.4, +13.8 | +14.9, +15.8 | +4.8, +5.7, +2.7 | 0.647 | -0.012 | 0.626 | -0.014 | 0.00 | 0.819, -0.136 | 0 of 131 | 12.23 | 0.93 |
| 10 | 0.002 | +4.1, +4.2 | +3.9, +4.2 | +3.6, +3.7 | +0.6, +1.4, +0.5 | 0.646 | -0.020 | 0.627 | -0.022 | 0.00 | 0.819, -0.136 | 0 of 131 | 16.06 | 1.18 |
| 5 | 0.002 | +0.0, +0.0 | +0.0, +0.0 | +0.0, -0.0 | -0.0, -0.0, -0.0 | 0.646 | -0.024 | 0.626 | -0.026 | 0.00 | 0.819, -0.136 | 0 of 131 | 26.20 | 1.81 |
| 20 | 0.001 | +9.5, +10.8 | +8.6, +9.7 | +11.6, +12.6 | +4.1, +5.4, +2.8 | 0.646 | -0.016 | 0.625 | -0.018 | 0.00 | 0.819, -0.136 | 0 of 131 | 14.45 | 1.07 |
| 10 | 0.001 | +3.4, +3.6 | +3.2, +3.6 | +3.5, +3.7 | +0.7, +1.5, +0.5 | 0.646 | -0.021 | 0.627 | -0.023 | 0.00 | 0.819, -0.136 | 0 of 131 | 17.47 | 1.25 |
| 5 | 0.001 | +0.0, +0.0 | +0.0, +0.0 | +0.0, +0.0 | +0.0, +0.0, +0.0 | 0.646 | -0.024 | 0.626 | -0.026 | 0.00 | 0.819, -0.136 | 0 of 131 | 25.91 | 1.81 |

Gear's phase error builds up on the ring and the deskew at the larger steps, and every time
point of the 5 ps runs sits at the step, so the relative tolerance moves nothing there. A run at
2.5 ps on the same codes (`doc/convergence_tt_fine.md`, made by the second step of `make
convergence`) puts every clock edge of the 5 ps run within 1.2 ps of its own and the clock-path
figures within 0.5 ps, at 42 CPU-minutes for the lane.

A tighter truncation-error factor and trapezoidal integration were also run on the same deck
and codes on this machine, six settings at a time, against Gear at 2.5 ps
(`doc/convergence_tt_trap.md`, tabulated by the third step of `make convergence` from the saved
results of two sweeps on commit deb5d9c with the sweep's method option added, on its
`model/params_tt.txt`). A trtol of 1 to 3 brings Gear at 10 and 20 ps within 1.7 to 5.7 ps at
75 to 99% of the 5 ps run's CPU. Trapezoidal integration has no numerical damping of the ring's
oscillation: at 10 ps every clock edge lies within 1.4 ps of the reference and the clock-path
figures within 0.7 ps, at 11.5 CPU-minutes for the lane against 19.9 for Gear at 5 ps, and at
5 ps within 0.1 ps.

| Largest step (ps) | Method | trtol | Lane clocks against Gear at 2.5 ps (ps) | Clock path (ps) | Lane CPU (min) |
|---|---|---|---|---|---|
| 20 | gear | 1 | +2.2 to +3.3 | up to 1.5 | 19.6 |
| 10 | gear | 3 | +3.4 to +4.7 | up to 1.7 | 14.9 |
| 5 | gear | 7 | +1.0 to +1.2 | up to 0.5 | 19.9 |
| 20 | trap | 7 | +5.6 to +6.3 | up to 3.7 | 8.6 |
| 10 | trap | 7 | +1.3 to +1.4 | up to 0.7 | 11.5 |
| 5 | trap | 7 | 0.0 | up to 0.1 | 17.9 |

Trapezoidal integration at 10 ps was then run in the whole `.ci/run` on a clean clone of commit
2946469 (62.8 minutes on 8 cores, lane transients of 11.4 to 15.0 CPU-minutes against 21.4 to
26.6 at Gear's 5 ps). Five lane benches repeated the Gear run's row figures to within 0.002 in
their units, but lane_long at ff_cold stopped: an SPD sampler's output stood at 0.65 of vdd 0.7 of a
period after its clock edge at 21.2 ns, which the bench refuses. Run apart to 24 ns under both
methods on that bench's codes, the late sampler's threshold lies at the same spacing of about
62.2 ps between its clock and the buffered tap; the trapezoidal run placed one edge on it, where
the sampler took about 700 ps to resolve (Design failures). The stop comes from the SPD's trained
code on its decision point, not from the method; the method waits for that code to move, so the lane and clock-path decks run Gear at a 5 ps largest step and ngspice's default
relative tolerance of 1e-3 (a second attempt halves the step), and the budgets under Benches stand
at those settings.

### Block figures

Block figures from block testbenches and recorded runs outside the sign-off (schematic, tt
unless noted):

| Figure | Value | Run |
|---|---|---|
| Driver output resistance into 50 ohm, all segments on | 52.8 ohm high, 51.1 ohm low (63.6 and 70.6 at ss_hot, 45.3 and 38.8 at ff_cold, 66.5 ohm high at ss, 1.71 V, -40 C) | crossed-corner run |
| Driver output resistance into 50 ohm, segments 0 and 1 (short mode) | 114.4 ohm high, 107.1 ohm low (135.5 and 151.2 at ss_hot, 100.2 and 79.8 at ff_cold) | crossed-corner run |
| Termination, rx_pad | 50.1 ohm (62.4 at ss_hot, 40.6 at ff_cold) | crossed-corner run |
| ESD capacitance at 0.4 V, each pad's kit ESD diode pair | 198.2 fF | block testbench |
| Slicer offset, untrimmed, 30 fixed-seed mismatch samples | sigma 8.20 mV, mean -0.17 mV, -20.2 to +13.3 mV | `slicer` bench |
| Slicer decision instant after its clock's mid-rail crossing | 93.8 ps (121.1 at ss_hot, 71.9 at ff_cold) | characterisation, `slicer_decision` |
| Slicer, +/-10 mV with ref 0.3 and 0.55 V | no wrong decision at any corner or crossing, slowest 602 ps at ss, 1.71 V, -40 C | crossed-corner run |
| SPD dead band on its own ring's tap | 39.1 ps (43.8 at ss_hot, 37.5 at ff_cold and at every corner's process and supply at -40 C; falling tap 37.5 to 45.3 ps) | `spd` bench, extracted ring |
| Ring lock range through clk_rx (free-running against injected) | -91.3/+99.2 MHz (ss_hot -93.9/+80.8, ff_cold -109.1/+112.8) | characterisation in lane_long, extracted ring, `lock_sweep_*` |
| Locked lane clock against detuning near zero | 1.10 ps a MHz (1.68 at ss_hot, 0.89 at ff_cold) | characterisation in lane_long, extracted ring, `lock_sweep_*` |
| DAC settling time constant | 21.0 ns (28.1 at ss_hot, 15.7 at ff_cold) | characterisation in lane_long, extracted ring, `dac_settle` |
| Ring tap spacing when locked, lane clock at each phase | 183 to 241 ps a tap against 208.3 ps, widest from tap 3 to 4; tap 4 at 834 to 835 ps | characterisation in lane_long, extracted ring, `clock_path` |
| clk_rx duty cycle, both common modes | 48.4 to 51.0% at every corner and crossing | crossed-corner run |
| Slicer clock against data, all supplies -20/+20 mV | +71.7/-66.1 ps (ss_hot +101.0/-93.2, ff_cold +50.0/-51.3), of which the deskew 29 to 61 ps | supply-drift run, extracted ring |
| Ring free-running frequency against supply | 0.471 MHz a mV (0.494 at ss_hot, 0.572 at ff_cold) | supply-drift run, extracted ring |
| Ring f(255) with clk_rx idle, ss, 1.71 V, -40 C | 683.4 MHz (766.6 MHz with the injection gates held low) | crossed-corner run, extracted ring |

### SPD on the ring's own tap

`make spd-tap` (`sweeps/spd_tap.py`, schematic blocks and the extracted ring, no sign-off row)
records tap 0 in the long route's clock-path deck at the code nearest 600 MHz on the free-running
ring, as the parameter file's clock-path run did when it was made, and replays one rising and one falling edge of
that recorded tap into the SPD; each sampler's instant is found by bisecting the tap's crossing
against the spd clk's edge from the SPD deskew at code 0 (1.6 ps resolution), as the parameter
file's run now does. Beside it the sweep bisects the tap step that the parameter file took before
(100 ps through 200 ohm) on the SPD's first clock edge from its operating point, as the
characterisation timed it, and on its second edge, with the samplers
decided once before it; the ring tap is timed on the second edge too. Instants are after the spd
clk's mid-rail crossing, from the run of 23 December at tt, ss_hot and ff_cold on the sweep as
committed with this section:

| Corner | DAC code | Step, first edge: early, late (ps) | Step, second edge: early, late (ps) | Ring tap rising: early, late (ps) | Ring tap falling: early, late (ps) | Edge skew on the ring tap (ps) |
|---|---|---|---|---|---|---|
| tt | 76 | 80.5, 113.3 | 71.1, 110.9 | 60.2, 99.2 | 46.1, 85.2 | -14.1 |
| ss_hot | 141 | 107.4, 146.1 | 92.2, 136.7 | 72.7, 116.4 | 71.1, 116.4 | -1.6 |
| ff_cold | 49 | 58.2, 93.4 | 51.6, 90.6 | 47.7, 85.2 | 11.7, 49.2 | -35.9 |

Two causes put the step's early instant on the first edge, which the parameter file took before
this run, 10 to 47 ps after the ring tap's. The first clock edge from the operating point is not
an edge of a running clock: on the second edge the samplers take the same step 7 to 15 ps
earlier. And the tap buffer takes the ring's slower edges earlier than the step, the falling one
most, so that on the ring's own tap the edge skew is -14.1 ps at tt and -35.9 ps at ff_cold
against the +/-10 ps that the spd bench meets on its 1 kohm source: the first inverter does not
trip at mid-rail on the tap's own slopes. The parameter file now takes the ring tap's two pairs
(Model and characterisation), and the spd bench no longer steps its tap from a 1 kohm source: it
runs its own ring at the lock band's middle, at its corner and at -40 C, and replays that tap
(Benches and CI). There the edge skew misses +/-10 ps (signoff/pending, spd_edge_skew): at the
lock band's middle, DAC 81 at tt rather than the 76 above, it is -32.8 ps (-50.0 ps at tt, -40 C).

The tap buffer was not mended. On the long route's taps recorded at the lock band's middle (tt
DAC 81, ss_hot 169, ff_cold 50, tt at -40 C 97, ss, 1.71 V, -40 C 180), replayed into variants of
the SPD by short scripts outside the repository on 24 December (schematic SPD, 1.6 ps
resolution), the edge skew was:

| SPD variant | tt | ss_hot | ff_cold | tt, -40 C | ss, 1.71 V, -40 C |
|---|---|---|---|---|---|
| as built (first inverter 0.42/0.42 um) | -32.8 | -32.8 | -39.1 | -50.0 | -43.8 |
| first pfet 0.84 um | +7.8 | +25.0 | -7.8 | -6.2 | +17.2 |
| third-stage pfet 3.6 um | -6.3 | +1.6 | -15.6 | -23.4 | -6.2 |
| first pfet of low threshold, 0.7/0.35 um | +9.4 | +14.1 | +7.8 | +12.5 | +67.2 |
| first nfet of low threshold | -45.3 | -45.3 | -51.6 | | |
| nfet pair against a poly divider's vdd/2, a second nfet pair, the samplers on its outputs | -29.7 | -56.3 | -9.4 | -62.5 | no decision |

Every size moves ss_hot most and ff_cold least, because a CMOS inverter's trip does not follow
vdd/2 over process, supply and temperature (with 0.42 um nfet and 0.84 um pfet it lies -17, +40,
-61 and -32 mV from mid-rail at tt, ss_hot, ff_cold and ss, 1.71 V, -40 C), while the tap's
slopes are much the same at each corner, since the ring runs at 600 MHz at all of them. The
differential front end trips at vdd/2 by construction, but its nfet pairs leave the PMOS
samplers' inputs at 1.0 to 1.5 V, where they decide slowly and unequally. A front end whose
output sits low enough for the samplers (a PMOS stage, or NMOS samplers with the dead band's
clock paths redone) is the fix left open.

### Crossed corners

Crossed corners (`make crossed`, schematic blocks and the extracted ring). Every block works at
every crossing, except the ones below, and the rows that these benches carry hold.

| Block, figure | ss, 1.71 V, -40 C | ff, 1.71 V, 105 C | ss, res/cap low, 1.71 V, 105 C | ff, res/cap high, 1.89 V, -40 C | Limit |
|---|---|---|---|---|---|
| ring, f(0) (MHz), extracted | 208.7 | 438.2 | 334.8 | 345.6 | at most 540 |
| ring, f(255) (MHz), extracted | 738.3 | 986.1 | 758.0 | 1107 | at least 660 (design target 720 at ss, 1.71 V, -40 C) |
| ring, largest step (%), extracted | 0.39 | 0.73 | 0.43 | 0.63 | at most 1 |
| ring, f(255) with clk_rx idle (MHz), extracted | 683.4 | 993.6 | 761.1 | 1071 | none (660 for the ring at its highest code) |
| deskew, smallest and largest step (ps) | 11.1, 15.9 | 10.8, 13.1 | 14.0, 17.0 | 8.76, 11.2 | 8 to 25 |
| deskew, range (ps) | 1704 | 1421 | 1873 | 1189 | at least 260 (1050 at ff_cold) |
| spd, dead band, rising and falling tap edge (ps) | 41.1, 43.5 | 42.1, 42.3 | 45.6, 48.1 | 39.2, 39.2 | 35 to 50 |
| spd, edge skew (ps) | 3.9 | 2.3 | -0.4 | -1.4 | -10 to 10 |
| slicer, slowest decision at +/-10 mV, ref 0.3 and 0.55 V (ps) | 602 | 307 | 424 | 271 | within the half period, no wrong decision |
| phase_mux, clk duty cycle (%) | 58.3 | 50.7 | 50.4 | 52.5 | none |
| tx_driver, all eight segments, pull-up and pull-down into 50 ohm (ohm) | 66.5, 53.9 | 50.2, 51.8 | 58.0, 63.3 | 50.1, 46.3 | about 50 |
| tx_driver, segments 0 and 1, pull-up and pull-down into 50 ohm (ohm) | 152.5, 115.9 | 109.2, 109.9 | 127.0, 144.4 | 107.7, 92.2 | about 100 |
| rx_pad, termination at 0.4 V (ohm) | 53.3 | 50.0 | 50.0 | 51.7 | 50 |

The ring figures are from the run of 20 December on the extracted ring with its 3-unit bias
diode (`make crossed` with `--benches ring,clk_idle`), the spd figures from 22 December with
the complementary tap buffer and the dead band of matched inverter chains, on the 1 kohm tap step
that the spd bench has since left (the crossed sweep no longer runs the SPD, whose bench now needs
its own ring's lock sweeps at each corner), the tx_driver figures from 21 December with its reweighted segments,
and the others from earlier runs of the same circuits. With clk_rx
in its real idle state rather than the injection gates held low, the ring runs 3 to 11% slower
at code 255, and 683.4 MHz at ss, 1.71 V, -40 C. Of the lanes, only the short
one was run at a crossing (below).

Design-review finding 21 (the lane stopping at the receive pad's clamp at ss_hot) was rerun on the
whole lane at ss_hot with DAC code 169 and phase 1 at deskew codes 38, 77 and 83: each ran through
on the first KLU attempt, in 1121, 1286 and 995 s (schematic).


### Slicer common mode and the short lane at ss, 1.71 V, -40 C

`make slicer-cm` (schematic blocks and the extracted ring) runs the lane's slicer pair at ss,
1.71 V, -40 C on one input and one ref (2 kohm and its decoupling), with the deserialiser loads,
100 ps clock edges through 500 ohm and the input through the pad's 50 ohm. Each bit is ref
+/-20 mV or the short route's settled level (0 or 1.71 V) and changes at the short route's
steepest slew at that corner (4.95 V/ns). A small bit after a full bit of the other polarity tests
the slicer's recovery. A bit passes when its slicer holds the right decision by more than vdd/2 a
UI after its clock edge, and the decision time runs from the clock's mid-rail crossing to the
crossing of the slicer's outputs.

| ref (mV) | 1 after full 0 | 0 after full 1 | 1 after small 0 | 0 after small 1 | Slowest decision (ps) | Least overdrive at the decision (mV) |
|---|---|---|---|---|---|---|
| 300 | 4 of 4 | 4 of 4 | 2 of 2 | 2 of 2 | 462 | 15.6 |
| 350 | 4 of 4 | 4 of 4 | 2 of 2 | 2 of 2 | 464 | 16.0 |
| 400 | 4 of 4 | 4 of 4 | 2 of 2 | 2 of 2 | 471 | 16.3 |
| 450 | 4 of 4 | 4 of 4 | 2 of 2 | 2 of 2 | 485 | 16.7 |
| 500 | 4 of 4 | 4 of 4 | 2 of 2 | 2 of 2 | 512 | 17.0 |
| 550 | 4 of 4 | 4 of 4 | 2 of 2 | 2 of 2 | 564 | 17.2 |

Every point of the specified range passes. Beyond it, ref 600 mV still passes (667 ps), and from
650 mV a 1 is not resolved within the UI (`sweeps/slicer_cm.py --refs 0.6,0.65,0.7,0.9`).
Kickback leaves 15.6 to 17.2 mV of the 20 mV at the decision. The same target then runs the
short-route lane bench at that crossing (`sweeps/lane_at.py`), so the logic trains on the model
characterised there and the lane runs on its codes:

| Short lane at ss, 1.71 V, -40 C | Value |
|---|---|
| Bit errors, bits compared | 0 of 137 |
| Eye width at 120 mV (UI) | 0.828 (model 0.859) |
| Decision against the centre of the 120 mV eye (UI) | -0.226 |
| Energy (pJ/bit) | 3.63 |
| Codes | DAC 175, phase 2, lane 8 deskew 39, SPD deskew 51, ref 550 mV |

The decision lies before the centre of the 120 mV eye as it does at the three corners (-0.16 to
-0.28 UI), because the error-free window at a 0.55 V reference in a full-supply swing is not
centred on that eye. At this crossing the ring still locks at code 255 (681.6 MHz), so the lock
range above the injected clock is known only to be at least 77.1 MHz.

### Sampling window at ss_hot

`make margin` (a recorded run, not a CI bench) replays each route's receiver-pad and slicer-clock
waveforms from its lane bench at ss_hot into both slicers, with the lane's ref and loads, moves
both clocks together in 25 ps steps and counts errors against the bits that the trained point
decided, until both edges of the error-free window are found. A whole lane run at each edge's
last error-free deskew code then confirms the edge. Run on the circuits of commit b7ff7a1 (before
the SPD of matched stages, which does not bear on the data path), schematic blocks with the
extracted ring, 131 bits at every shift:

| Route | Trained codes | Error-free window about the trained point | Whole lane at the edge codes |
|---|---|---|---|
| long | DAC 168, phase 3, deskew 40, SPD 57, ref 369 mV | -275 to +275 ps (first errors at -300 and +300) | deskew 22 and 58: 0 errors in 131 bits each |
| short | DAC 168, phase 0, deskew 27, SPD 57, ref 550 mV | -200 to +175 ps (first errors at -225 and +200) | deskew 14 and 38: 0 errors in 131 bits each |

The trained point lies at least 175 ps from either edge on both routes, against the 100 ps asked
for. The pad waveform comes from an ideal source in the replay, so it carries the kickback of the
lane's own slicers at the trained instants and none from the moved ones; the whole-lane runs at
the edge codes carry both. `doc/margin_ss_hot.md` has the errors at every shift and
`doc/margin_ss_hot.png` plots them.

![Sampling window at ss_hot](doc/margin_ss_hot.png)

### TX clock duty cycle

`make tx-duty` runs the long-route lane at tt with the TX serialiser clock high 45% or 55% of its
period (`benches/lane.py --tx-duty`), on the codes that the logic found on the model at 50%
(DAC 72, phase 3, deskew 38, SPD deskew 58). It was run on the driver before its segments were
reweighted for the short route (commit 8ed9fef); the reweighting moved the long route's levels
and crosstalk by less than 2 mV.

| TX clock high | Bit errors | Eye width (UI) | Decision against the eye centre (UI) | sclk to sclkb (ps) | Energy (pJ/bit) |
|---|---|---|---|---|---|
| 50% | 0 of 137 | 0.656 | -0.017 | not measured | 13.9 |
| 45% | 0 of 137 | 0.547 | -0.017 | 784 | 13.90 |
| 55% | 0 of 137 | 0.563 | -0.015 | 882 | 13.99 |

The forwarded clock passes through the same tx_mux, so the slicer clocks follow the duty error,
the decision stays on the eye centre, and the eye loses about the 83 ps of the error.

### Release check

`signoff run --release` was run on both configurations from a clean clone of commit ccbdbb2 with
an empty HOME (started 20:33 UTC on 21 December 2026, beside `make lane` for its first 26
minutes, 81.3 minutes in all). Neither a pending item of the sign-off nor an error may stand at a
release. It was not run again on commits f2b4cf1 and 32fdf14, whose CI runs ended
signoff/benilo.toml with SIGNOFF OPEN (four project rows pending) and signoff/ilo_ring.toml with
SIGNOFF PASS, so a release check of benilo would fail on those rows.

| Configuration | Verdict | What failed |
|---|---|---|
| signoff/benilo.toml | SIGNOFF PASS | nothing: all 36 rows met (the spec check took 73.6 minutes; the flow bench started 26.5 minutes into the run and its benilo_rx took 47.2), and its three faults caught |
| signoff/ilo_ring.toml | SIGNOFF PASS | nothing: DRC, LVS, extraction, ring_fmax_drawn, the rebuilt layout and its fault all pass |

Every figure of that run equals those of the CI run under Results. The release bars judge the
rows of the specification and the project's rows in the configurations; they do not see the
project's own open parts and design-review findings in `signoff/pending`, which stay open.

## Using the project

### Tools

You need ngspice 45, Verilator 5, Icarus Verilog, Yosys with read_slang, Magic, Netgen,
OpenROAD with its flow scripts (ORFS) under `$FLOW_HOME` for the flow bench and `make flow`,
KLayout with its Python module (`$PYTHON_EXE`, for the layout picture), Python 3 with numpy,
pytest and matplotlib, GNU make, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's
sign-off tool. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. While rows
stand in `signoff/pending` the verdict is `SIGNOFF OPEN`, which is not a sign-off.

### Quick start

Train the logic on the model at the typical corner, run the long-route lane on the codes it
found, and draw the eye and the training trace (17 to 31 minutes on 8 cores, by the machine):

    make lane

The job prints the lane's figures and the rows that are still open. It fails only on a failed
simulation or a bit error, not on an open row. Both commands were run in fresh clones with an
empty HOME on 24 December 2026: `make test` (through `.ci/run`) passed on commit 4cdc1b4 in 43.8
minutes on 8 cores with the verdicts under Results, and `make lane`, run after it on commit
592c471 (which adds documents only), finished with exit 0 in 17.0
minutes, printed the same tt figures as the sign-off run and drew both plots, which are the ones
in `doc/`.

Run the project's tests and the whole sign-off of both configurations (45 to 85 minutes on 8
cores, by the machine, most of them beside the logic flow):

    make test

Both targets install the Python packages they import first. `.ci/run` installs everything
else that CI uses and calls `make test`.

### Benches

| Bench | Kind | What it prints |
|---|---|---|
| route_long, route_short | command, no corner | loss_db, next_db and fext_db from each neighbour, xtalk_db (the worse of the two ends a neighbour) and kl_over_kc (read back from the simulated ladder), at 600 MHz with 50 ohm ports |
| ring | deck | fmin_mhz, fmax_mhz, step_max_pct over all 256 DAC codes |
| deskew | deck | step_min_ps, step_max_ps, range_ps over all 128 codes |
| spd | command, every block, at each corner and at -40 C | its own ring table and lock sweeps on the extracted ring with the DAC, clk_rx, the long route's forwarded clock and the tap loads, the clock path at the lock band's middle (dac_code), then one rising and one falling edge of the tap recorded there replayed into the SPD on its deskew's clock: early_ps, late_ps and dead_band_ps on the rising edge, early_fall_ps, late_fall_ps and dead_band_fall_ps on the falling one, edge_skew_ps (the early instant, falling against rising) and spd_cpu_min |
| slicer | deck, 30 mismatch samples at tt | offset_mv of one sample, by bisection of the input against ref |
| model | command, every block | characterises the long route in its own folder, trains 17 lanes with lane 3 open, prints phase_error_ui, repair_word_clocks, margin_ui, the codes found, out_of_range_flag, spd_dead_band_ps and spd_dead_band_fall_ps (late less early in its parameter file, to read beside the spd bench's), characterisation_cpu_min and bench_cpu_min |
| lane_long | command, every block | its own characterisation of the long route and the model bench's training, then the whole transistor lane on its codes: bit_errors, bits_checked, aggressor_edges, eye_width_ui, energy_pj_per_bit, eye_width_error_pct, sampling_offset_ui, eye_width_ref_ui and sampling_offset_ref_ui (the eye from ref - 60 mV to ref + 60 mV and the decisions against its centre), spd_split_fraction (the share of compared SPD clock periods in which early and late differ), clock_phase_step_ps, and the CPU-minutes of the characterisation, the lane transient and the bench. Every eye, the model's included, is scanned in steps of UI/1024 |
| lane_short | command, every block | the same on the short route, characterised on its own clock: the logic trains on the model of the short route alone (term_en 0, seg_en 0x03), then the lane runs unterminated with two segments and ref 0.55 V, and prints the same figures |
| logic | command, no corner | the 30 cases of the self-checking bench on `model/params_tt.txt`, then the Icarus reset test: failures, cases, unknown_outputs |
| flow | command, no corner | both logic tops through ORFS on sky130hd (Logic implementation): setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns, derate_pct, period_ns, drc_violations, antenna_violations, core_area_um2 |
| ring_top (signoff/ilo_ring.toml) | deck, -40 and 105 C at every corner | fmax_mhz, the extracted ring at DAC code 255, with the DAC, phase mux and tap loads included from their schematics as its fixture |

`make ring`, `make deskew`, `make spd` and `make model` run one bench at one corner
(`CORNER=ss_hot`), `make slicer` the mismatch run, `make logic` the logic bench, `make routes`
both route benches. `make layout` rebuilds the ring's layout into `build/layout` (the sign-off
compares it with the committed `layout/ilo_ring.mag`), and `make ring-plot` draws its picture.
`make slicer-cm` sweeps the slicer's reference from 0.30 to 0.55 V at ss, 1.71 V, -40 C and
runs the short-route lane there, and `make tx-duty` runs the long-route lane at tt with the TX
serialiser clock at 45/55 and 55/45 duty cycle (`sweeps/lane_at.py` runs a lane bench at any
corner outside the sign-off). `make margin` measures the error-free window of the slicer clocks
about the trained point at ss_hot on both routes: it runs each lane bench there (or reads the run
folders given in `MARGIN_ARGS`), replays the pad and slicer-clock waveforms into both slicers with
the lane's ref and loads while both clocks move together in 25 ps steps, and then runs the whole
lane at each edge's last error-free deskew code. It writes `doc/margin_ss_hot.md` and
`doc/margin_ss_hot.png`, and fails when the trained point lies less than 100 ps from either edge. `make flow` runs the flow bench's script outside the sign-off: both logic tops through ORFS at once, benilo_rx
on eight threads and benilo_tx on two; it prints setup_slack_slow_ns and hold_slack_slow_ns (the worse
of ss, 1.60 V, 100 C and ss, 1.60 V, -40 C), setup_slack_fast_ns, hold_slack_fast_ns, derate_pct,
period_ns, drc_violations, antenna_violations and core_area_um2, each the worse or the sum of the
two tops, and draws the routed tops. The script fails on a missing report or a line it cannot read. `make crossed` runs each block's bench at the crossed corners (ss, 1.71 V, -40 C; ff, 1.71 V,
105 C; and the passives crossed against the transistors), and `make drift` the supply-drift runs;
both simulate the ring's extraction, which they take from `signoff extract`. `make convergence`
runs the long-route lane bench at tt for its codes, then the lane deck and its clock-path deck at
largest time steps of 20, 10 and 5 ps and relative tolerances of 2e-3 and 1e-3 on those codes,
with the ring as the sign-off's merged extraction, and writes `doc/convergence_tt.md`. `make
spd-tap` times the SPD on the long route's own recorded ring tap at tt, ss_hot and ff_cold beside
the tap step that the parameter file took before (SPD on the ring's own tap, under Results in
detail). These
recorded runs (crossed, drift, slicer-cm, margin, tx-duty, convergence and spd-tap) live in `sweeps/`, and
`benches/` holds what the sign-off runs and the modules that it shares with them. For bring-up, `BENILO_STAND_IN=cell,cell` makes the lane bench use
behavioural stand-ins from `benches/standin/` for the named cells and prints how many it used as
`behavioural_blocks`; sign-off runs set none.

Wall time of each bench in the clean-clone run of commit 4cdc1b4 under Results (`.ci/run` with
an empty HOME, on 8 cores, every bench, corner and mismatch sample at once), from the first and
last files of its run folder, in minutes, and the CPU-minutes that the model, lane and spd
benches print: the whole bench (`bench_cpu_min`), its characterisation of its own route
(`characterisation_cpu_min`, the sum of its ngspice runs), the lane transient (`lane_cpu_min`)
and the spd bench's ngspice runs (`spd_cpu_min`). `scripts/bench_times.py` reads them from a run
folder. The whole of `.ci/run` took 43.8 minutes: the unit tests 1.2, the spec check of
signoff/benilo.toml 35.4, its faults 6.9 and signoff/ilo_ring.toml under 1. That machine is
faster than the one of the CI run of commit 32fdf14, where the same work took 82.8 minutes (the
flow 60.8 against 32.6 here, the lane benches 47 to 59 against 24 to 31).

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| route_long, route_short | under 0.1 | under 0.1 | under 0.1 |
| ring | 2.4 | 3.8 | 1.7 |
| deskew | 4.9 | 7.3 | 6.6 |
| spd: wall, and at -40 C; CPU, and at -40 C | 5.2, 3.8; 4.4, 4.4 | 4.9, 3.5; 4.1, 3.8 | 5.3, 3.7; 4.9, 4.4 |
| slicer, each of 30 samples | 0.1 | | |
| model: wall; CPU of the bench, of its characterisation | 7.0; 6.1, 5.4 | 6.9; 5.9, 5.2 | 6.4; 6.8, 6.1 |
| lane_long: wall; CPU of the bench, of its characterisation, of the lane transient | 28.2; 19.3, 5.9, 12.5 | 28.5; 19.1, 5.7, 12.5 | 31.1; 21.2, 6.6, 13.7 |
| lane_short: the same | 24.4; 17.0, 5.3, 10.8 | 23.8; 16.6, 5.3, 10.4 | 26.7; 18.5, 6.0, 11.6 |
| logic (no corner) | 1.4 | | |
| flow (no corner): both tops, benilo_rx alone | 32.6 | | |

Every bench characterises for itself: nine characterisations a run, each of one route, two ngspice
runs side by side. At the 5 ps largest step the budgets are restated as at most 13 CPU-minutes for
a characterisation and 28 for a lane transient a corner under the sign-off's load; this run took
5.2 to 6.6 and 10.4 to 13.7, and the CI run of commit 32fdf14 on its slower machine 9.4 to 12.7
and 21.4 to 26.6. The plan's 6 and 10 held at the 20 ps step. The lane transient at 5 ps costs
about twice its 20 ps figure on the same deck (25.9 against 12.2 CPU-minutes at tt beside five
other runs on the slower machine, Solver settings). The spd bench's own ring table, lock sweeps,
clock path and replay cost about 4 to 5 CPU-minutes at each of its six conditions, about 26 in
all. Bench limits follow the worst wall time under load on the slower machine and at least three
times each bench's CPU: 45 minutes for the model, ring, deskew and spd benches, 100 for each lane
and 80 for the flow.

The flow starts first, since its rows come first, and benilo_rx on eight threads ended the spec
check with the lane benches. A benilo_rx of half its 24,435 cells would roughly halve its
detailed routing and antenna passes, which are most of its time (Design failures, Flow time
against the CI aim). The deskew_short_units fault reruns the model bench at three corners, each
characterising the long route for itself; the three faults together took 6.9 minutes after the
spec check in the run of commit 4cdc1b4 (10.9 in the CI run of commit 32fdf14). ngspice runs each lane and clock-path deck under KLU and, where it stops on a time
step too small, once more with half the largest step and last under Sparse 1.3, each attempt
with its own CPU in the bench's log. No deck of that run needed a second attempt.

### Documents

- `doc/design_review.rst` holds the reviews of the plan and of the built lane, with the test or
  run for each finding and its state.
- `doc/failures.rst` notes each design failure met so far, with its cause and fix.
- `doc/route_loss.png` (`scripts/plot_routes.py`), `doc/eye_long_tt.png`, `doc/eye_long_ss_hot.png`,
  `doc/eye_short_tt.png` and `doc/eye_short_ss_hot.png` (`scripts/plot_eye.py`),
  `doc/training_trace_tt.png` (`scripts/plot_trace.py`), `doc/bathtub_ss_hot.png`
  (`model/budget.py --plot`, through the model bench), `doc/ring_layout.png`
  (`scripts/plot_ring_layout.py`), `doc/routed_benilo_rx.png` and `doc/routed_benilo_tx.png`
  (`scripts/plot_routed.py`, through `make flow`) and `doc/margin_ss_hot.png` (`make margin`,
  with its figures in `doc/margin_ss_hot.md`) are generated plots.
- `layout/ilo_ring.mag` is generated by `layout/ilo_ring.tcl` and committed; the sign-off
  compares it with a fresh build.


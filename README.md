# benilo

benilo is one slice of a die-to-die PHY in the style of UCIe, on SKY130 at 1.8 V. Sixteen data
lanes and a spare carry single-ended NRZ at 1.2 Gb/s from a switch core die to its port chiplet
over an organic package, beside a forwarded 600 MHz differential clock. At the receiver the
forwarded clock injection-locks a four-stage current-starved ring, a mux picks one of its eight
phases for all lanes, and each lane trims its own timing with a switched-load deskew before two
half-rate StrongARM slicers. The transistor slice is one data lane plus the whole clock path,
with both neighbours switching through the same transmitter cells.

This release carries the long-route lane in first-cut transistors. The training logic, the
real-number model, the short-route lane and the ring layout are not built yet, and
`signoff/pending` lists them with every row of the specification that is not met.

```
 core die (TX)                      package route                 chiplet (RX)
 even/odd 600 Mb/s                   25 mm or 5 mm                      ref (bench)
 --> tx_mux --> tx_driver ========= data lane ========== rx_pad --+--> slicer (clk)  --> even bit
     (2:1)      (8 segments)         + 2 neighbours               +--> slicer (clkb) --> odd bit
                                                                            ^
 1010 --> tx_mux --> tx_driver ==== clock pair ======= rx_pad x2 --> clk_rx      deskew (per lane)
 0101 --> tx_mux --> tx_driver ====                                   |             ^
                                                 ring_dac --> ilo_ring (8 phases) --> phase_mux
```

## Results

Every figure below is from ngspice on the schematic (transistors with junction areas and
estimated wire loads), not from an extracted layout, unless it says otherwise. Nothing here
comes from the model, which is not built yet. The runs are named in the last column.

Every row comes from the whole `signoff run` of a clean clone on 2026-12-20 (started 09:31 UTC,
8 cores); `signoff sim` prints the same figures for one bench at one corner.

| Row | Limit | tt | ss_hot | ff_cold | Source, run |
|---|---|---|---|---|---|
| Long route loss at 600 MHz | 6.0 to 6.5 dB | 6.25 | same | same | route model, `route_long` |
| Long route FEXT, each neighbour | -20 to -19 dB | -19.50 | same | same | route model, `route_long` |
| Short route loss at 600 MHz | 1.2 to 1.4 dB | 1.30 | same | same | route model, `route_short` |
| Short route FEXT, each neighbour | -30 to -29 dB | -29.51 | same | same | route model, `route_short` |
| Ring at DAC code 0 | at most 540 MHz | 254.8 | 194.4 | 340.0 | schematic, `ring` |
| Ring at DAC code 255 | at least 660 MHz | 930.6 | 737.1 | 1148.9 | schematic, `ring` |
| Largest DAC step in 540 to 660 MHz | at most 1.0% | 0.49 | 0.36 | 0.57 | schematic, `ring` |
| Smallest deskew step | at least 8 ps | 11.2 | 14.0 | 8.76 | schematic, `deskew` |
| Largest deskew step | at most 25 ps | 13.6 | 17.0 | 11.2 | schematic, `deskew` |
| Deskew range | at least 260 ps (1.05 ns at ff_cold) | 1475 | 1874 | 1189 | schematic, `deskew` |
| PRBS7 errors, long route, both neighbours switching | 0 (tt alone, and every corner) | 0 | 0 | 0 | schematic, `lane_long` |
| Bits compared after lock | at least 127 | 137 | 137 | 137 | schematic, `lane_long` |
| Neighbour edges in the compared window | at least 100 | 141 | 141 | 141 | schematic, `lane_long` |
| Eye width at the slicer input, opening over 120 mV | at least 0.55 UI, at ss_hot | 0.64 | 0.64 | 0.64 | schematic, `lane_long` |
| Energy, lane supply plus the clock path's over 16 | at most 40 pJ/bit, at tt | 13.9 | 11.4 | 16.9 | schematic, `lane_long` |

The lane rows come from a transient of 164 bits (about 137 ns) after the operating point, of
which 137 bits are compared after 24 settling bits; no error rate is claimed from it. The eye
width counts every bit of the victim's waveform at rxin, the first bits after the operating
point too, which take up to 0.03 UI off it (0.67, 0.66 and 0.67 UI after the 24 settling
bits). Figures outside the limit's corner
(eye width at tt and ff_cold, energy at ss_hot and ff_cold) are printed for reference only.

Codes the lane bench chose in that run, and what it saw on the way:

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| DAC code (free-running frequency, MHz) | 119 (599.7) | 169 (600.4) | 79 (599.1) |
| Phase, deskew code | 6, 64 | 1, 68 | 5, 73 |
| ref (mV) | 367 | 374 | 368 |
| Eye width by superposition of the pulse response (UI) | 0.77 | 0.78 | 0.70 |
| Lane supply, clock path supply (pJ/bit) | 12.2, 27.2 | 10.0, 22.5 | 14.9, 32.6 |

![Eye at the slicer input, long route, tt](doc/eye_long_tt.png)

The eye plot is from the tt run of `lane_long` in that sign-off run (schematic), drawn by
`scripts/plot_eye.py`; `make lane` draws the same from `signoff sim`.

The ring rows and the eye row are specified on the extracted ring. The ring is not drawn yet,
so these figures are from its schematic, and `signoff/pending` keeps the layout open.

Block figures from block testbenches that are not part of the sign-off (schematic, tt unless
noted):

| Figure | Value |
|---|---|
| Driver output resistance, all segments on | 52.6 ohm high, 49.6 ohm low (63 to 68 at ss_hot, 38 to 45 at ff_cold) |
| Termination, rx_pad | 50.1 ohm (62.4 at ss_hot, 40.6 at ff_cold) |
| ESD capacitance at 0.4 V, the two kit ESD diode cells | 198.2 fF |
| Slicer resolution of +/-10 mV, ref 0.3 to 0.55 V | within 205 ps at tt, 393 ps at ss, 1.71 V, -40 C |
| Slicer offset sigma, 30 mismatch samples (not the sign-off bench) | 10.2 mV |
| clk_rx duty cycle, both common modes, three corners | 49.0 to 51.1% |
| Ring lock range through clk_rx | -18/+14% (ss_hot -16/+14%, ff_cold -22/+16%) |
| Ring tap spacing when locked | 192 to 224 ps against 208 ps |


A short transient proves no low error rate: the PRBS7 row counts the bits simulated and no
error rate is claimed from it. ngspice's devices are silent in transient, so the eye has no
random jitter or noise in it.

## Tools

You need ngspice 45, Python 3 with numpy, pytest and matplotlib, GNU make, the SKY130 PDK under
`$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a `signoff run` whose last line is
`SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the verdict is
`SIGNOFF OPEN`, which is not a sign-off.

## Quick start

Run the long-route lane at the typical corner and draw its eye (about 12 minutes):

    make lane

Run the project's tests and the whole sign-off (about 17 minutes on 8 cores):

    make test

Both targets install the Python packages they import first. `.ci/run` installs everything
else that CI uses and calls `make test`.

## Theory of operation

### Data path

tx_mux retimes the even and odd half-rate bits in two latches and sends the even bit while the
TX clock is high and the odd bit while it is low. tx_driver has eight identical segments of
about 400 ohm, each with a series poly resistor for linearity and two half legs whose
stagger sets the pad edge. With all eight on it is a 50 ohm source into the 50 ohm route,
and the terminated far end sits near 0.75 V high at tt. rx_pad carries about 200 fF of ESD
diodes and a switchable 50 ohm poly termination, and feeds both slicers. Each slicer is a
PMOS-input StrongARM latch with a NAND latch behind it, and samples on the rising edge of its
own clock.

### Clock path

The forwarded clock is a lane that sends 1010 (and 0101 on its complement), so its launch
matches the data exactly. clk_rx turns the ground-referenced pair into a full-swing clock that
injects into stage 0 of ilo_ring. The ring's current comes from ring_dac, an eight-bit binary
DAC plus a base current whose reference is a poly resistor inside the cell. phase_mux selects
one of the eight taps for all 17 lanes, with clkb taken from the tap 180 degrees away, and
drives the lane clock wire. deskew delays the clock pair by code in steps of about 12 ps at tt.

### Code choice in this release

The lane bench chooses its codes itself, from block simulations at the same corner, because
the logic that trains the link on the model is not built yet. The logic's training on the
model will replace this choice. The bench runs steps 1 to 3 side by side, each one
single-threaded ngspice process, and step 5 once step 1 has ended:

1. searches the DAC code whose free-running ring frequency is nearest 600 MHz (a secant search
   in one ngspice session, injection off, ending on a pair of codes either side of 600 MHz),
2. measures the deskew delay from the lane clock to the slicer clock at codes 0, 64 and 127
   (linear interpolation between them misses codes 32 and 96 by about 2 ps),
3. sends one isolated one on the victim, after zeros held since the operating point, with the
   other lines idle (their drivers replaced by 50 ohm to ground) and the slicers clocked from
   the bench, for the pulse response at the slicer input,
4. builds the PRBS7 eye from that pulse response by superposition, and takes its centre and
   the reference midway between ones and zeros there,
5. runs the clock pair alone through the clock path to the phase mux, for the lane clock at
   phase 0 against the TX clock and the spacing of the eight taps once the ring has locked,
6. picks the phase and deskew code that put a slicer clock edge within half a deskew step of
   that centre, taking the code nearest mid-range among those.

The whole lane then runs with those codes: all five lanes through tx_mux and tx_driver, the
long route with both neighbours sending their own PRBS7 streams, five rx_pads, clk_rx, the
ring and its DAC, the phase mux with the deskew inputs of 16 more lanes as MIM capacitors,
the deskew and both slicers. The bench compares every decided bit after 24 settling bits
(20 ns; the lane clock settles within 10 ns of the operating point). The first even and odd
bits are set into the tx_mux latches during the operating point, which otherwise may hold
either state while the TX clock is low.

## Hardware interfaces

Every block is a leaf subcircuit in `circuits/`, one a file. Ports are scalars, in this order.

| Cell | Ports | Notes |
|---|---|---|
| tx_mux | d_even d_odd clk clkb out vdd vss | Data launched after the clk fall; out sends d_even while clk is high |
| tx_driver | in en0 .. en7 pad vdd vss | pad follows in; en high enables a segment, a disabled one is off in both halves |
| rx_pad | pad term_en out vdd vss | term_en high terminates; out goes to the slicers through about 50 ohm of poly |
| slicer | in ref clk outp outn vdd vss | Decides on the clk rising edge; outp high when in > ref; 0.5 pF MIM on ref inside |
| clk_rx | inp inn outp outn vdd vss | outp follows inp, full swing |
| ilo_ring | injp injn ibias p0 .. p7 vdd vss | p(k+1) lags p(k) by 45 degrees, p(k+4) is the complement of p(k); injection off with both inputs low |
| ring_dac | c0 .. c7 ibias vdd vss | Sinks base plus code times unit from ibias; c0 is the LSB |
| phase_mux | p0 .. p7 s0 s1 s2 clk clkb vdd vss | clk follows p(s), clkb follows p((s+4) mod 8), s = 4 s2 + 2 s1 + s0; holds 300 fF of lane clock wire |
| deskew | in inb c0 .. c6 out outb vdd vss | Non-inverting, delay rises by one unit a code |

The package routes in `package/` are models of the package, not IP: coupled RLGC ladders of
0.5 mm sections (victim between two neighbours, and a clock pair) with a skin branch and a
dielectric branch in every section.

| Mode | term_en | Segments | ref |
|---|---|---|---|
| Long route | 1 | 8 | chosen by the lane bench, about half the high level |
| Short route | 0 | 2 | about 0.5 V, at most 0.55 V |

## Benches

| Bench | Kind | What it prints |
|---|---|---|
| route_long, route_short | command (`benches/route.py` runs the route's deck) | loss_db, fext_db from each neighbour, at 600 MHz with 50 ohm ports; the bench says that no corner bears on a passive route |
| ring | deck | fmin_mhz, fmax_mhz, step_max_pct over all 256 DAC codes |
| deskew | deck | step_min_ps, step_max_ps, range_ps over all 128 codes |
| lane_long | command | bit_errors, bits_checked, aggressor_edges, eye_width_ui, energy_pj_per_bit and the codes used |

`make ring` and `make deskew` run one bench at one corner (`CORNER=ss_hot`), `make routes` both
route benches.
For bring-up, `BENILO_STAND_IN=cell,cell` makes the lane bench use behavioural stand-ins from
`benches/standin/` for the named cells. It prints how many it used as `behavioural_blocks`;
sign-off runs set none.

Wall time of each bench in that whole `signoff run` of a clean clone (8 cores, every bench and
corner in parallel), from the start and end of its run log, in minutes. The whole of `.ci/run`
took 16.2 minutes.

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| route_long, route_short | under 0.1 | under 0.1 | under 0.1 |
| ring | 2.0 | 2.5 | 2.0 |
| deskew | 9.6 | 10.8 | 7.9 |
| lane_long, characterisation (DAC search, deskew delay, pulse response, clock path) | 1.7 | 1.6 | 2.0 |
| lane_long, whole | 13.0 | 11.9 | 15.4 |

The characterisation inside lane_long stays within the 2-minute aim of the design review at
each corner of that run (103, 98 and 119 s), with about nine benches sharing the eight cores;
at ff_cold that is a second inside it. The clock path run is the largest part: the clock pair's
two transmitters hold 424 kit transistors. ngspice runs each lane deck under KLU and, where it
stops on a time step too small, once more with a 10 ps largest step and last under Sparse 1.3;
no deck of that run needed a second attempt.

## Documents

- `doc/design_review.rst` holds the review of the plan and the test or run for each fault.
- `doc/failures.rst` notes each design failure met so far, with its cause and fix.
- `doc/route_loss.png` (from `scripts/plot_routes.py`) and `doc/eye_long_tt.png` (from
  `scripts/plot_eye.py`) are generated plots.

Design review
=============

The plan was reviewed before design work by reading it against the specification and working
concrete cases through it by hand, three times, and the built long-route lane was reviewed once
from its netlists, benches and waveforms. Each finding below has the test or run that shows it
closed, and its present state. Where that test belongs to a part that is not built yet, the row
says so, and the part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - 1
     - Ring tuning from outside the lock range. At ff the ring can start 84
       to 300 MHz away from 600 MHz, the SPD then samples a beat whose sign
       alternates, and "lock when the sign alternates" fires on an unlocked
       ring. A forwarded clock outside the DAC range looks the same, so no
       time-out is flagged.
     - Blocks every training row and every PRBS row
     - Frequency acquisition by counting clk_word over periods of fclk/64 and
       a binary search of the DAC, lock only at the count of the injected
       frequency, then the SPD only tracks (finding 9).
     - Logic bench cases ring_hold_505, ring_hold_738 (never declared
       locked), fwd_slow and fwd_fast (0.8 x f(0) and 1.2 x f(255), tuning
       flag): pass in CI. The model bench trains from reset (DAC code 0) at
       all three corners in CI. Training from reset codes 128 and 255 is not
       run.
   * - 2
     - Clock detect sampled fclk/8 with clk_word. Once the ring locks both
       are 75 MHz, the sampled bit is constant and the clock is reported
       absent.
     - Blocks bring-up at its first step
     - Divide the received clock by 64 on clk_fwd, synchronise into clk_word,
       count edges in a 64-word window.
     - Logic bench cases detect_540, detect_606, detect_660 and detect_194
       (free-running ring), nominal (locked), clock_absent and clock_stop:
       pass in CI.
   * - 3
     - A 6-bit deskew of 504 ps at ff cannot reach the right edge of a 458 ps
       eye whose left edge falls late in a 208 ps phase step, and the centre
       is then 0.088 UI off.
     - Blocks sampling_phase at ff_cold
     - Deskew of 7 bits, at least 1.05 ns at ff_cold, phase scan, coarse
       sweep and fine search at both edges.
     - Deskew bench range at all three corners (CI). Model bench at all three
       corners with lane skews over +/-80 ps (sampling_phase, CI). Logic
       bench cases latency_low, latency_mid and latency_high and the latency
       sweep of one UI in 50 ps steps inside them: pass in CI on the typical
       parameters; the sweep is not run at ss_hot or ff_cold.
   * - 4
     - Bit slip on PRBS7. Any shift of PRBS7 is PRBS7, so a free-running
       checker passes at every slip and words stay rotated.
     - Blocks repair_time or leaves words misframed
     - Framing word 0x00FF in one word of every eight during bit slip, word
       delay 0 to 3 searched, then PRBS7.
     - Logic bench cases latency_low, latency_mid, latency_high (16D-1, 16D,
       16D+5 bits) and word_latency (one lane a word late), every received
       word equal to its sent word: pass in CI.
   * - 5
     - DAC dither under lock. With the lock point between two codes the code
       steps back and forth every 128 words, moving every sampling point by
       about 33 ps.
     - Costs margin on sampling_phase and margin_1e12
     - Freeze dac_code from the lock band through training. In data mode step
       only after both samplers agree through two runs of 64 words, with a
       dead band of 35 to 50 ps (finding 9).
     - Logic bench case spd_track (constant dac_code through 10,000 words,
       sampling phase checked in data mode) and spd_step: pass in CI.
   * - 6
     - Short-mode slicer with ref 0.9 V at ss, 1.71 V, -40 C. The ref-side
       PMOS has less gate drive than its threshold and a 1 after a 0 does not
       resolve within a UI.
     - Blocks prbs_short inside the specified range
     - Short-mode ref about 0.5 V and at most 0.55 V. The slicer is specified
       for ref 0.3 to 0.55 V at every corner and at ss, 1.71 V, -40 C.
     - make slicer-cm (schematic blocks, extracted ring): at ss, 1.71 V,
       -40 C the slicer resolves +/-20 mV after a full swing of the other
       polarity at every ref from 0.30 to 0.55 V, slowest 564 ps at 0.55 V
       (a 1 is not resolved within the UI from 0.65 V). The short-route lane
       there, on the codes that the logic found on the model at that
       crossing, has 0 errors in 137 bits and a 0.828 UI eye. Closed.
   * - 7
     - CI time. Three benches each characterise, and faults rerun rows at
       every corner, so a stream takes 29 to 34 minutes.
     - Costs margin on the 30-minute aim
     - Characterisation at most 2 minutes inside each bench, faults aimed at
       short benches only.
     - Each bench's wall time is recorded in the datasheet from the whole CI
       run of a clean clone. The characterisation now runs once a corner and
       is shared by the model and lane benches, and still misses its
       2-minute aim (6.8 to 8.1 minutes a corner in the whole CI run of
       commit ccbdbb2, every bench running at once on 8 cores). The whole
       run misses its aim of 30 minutes: 74.1 minutes, of which the logic
       flow, started by the sign-off after every other bench's runs, takes
       the last 34.5 alone (59.2 minutes without the flow in the run of
       commit 4b69b52). The runs of that CI run used about 400 CPU-minutes,
       half of them benilo_rx's flow, so no packing brings .ci/run under
       59 minutes on 8 cores. Three changes of the flow's settings were tried
       and not adopted (Design failures, Flow time against the CI aim).
       The faults are aimed at the model, logic and spd benches and at the
       ring's LVS, never at a lane. Open.
   * - 8
     - The slow-corner timing table did not close (111 ps against the 125 ps
       stretch margin) and left out the DAC dither.
     - Minor (stretch row)
     - Corrected table with a 0.05 UI centring target and no dither.
     - model/budget.py at every corner in the model bench, with the trained
       sampling error and a supply-drift term (margin_1e12, printed). The
       bathtub at ss_hot is doc/bathtub_ss_hot.png. The model bench gave
       0.175, 0.151 and 0.154 UI at tt, ss_hot and ff_cold in CI (model
       estimate).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - 1
     - One controller owns both dies. The transmitter is on the core die and
       the receiver on the chiplet, and no path carries a pattern request or
       a broken-lane number between them. A single-instance bench joins both
       ends inside and hides it.
     - Blocks training and repair in a real link
     - A TX top on the core die's word clock and an RX top on the chiplet
       ring's clk_word, joined only by a four-phase sideband that carries
       PRBS, FRAME, REMAP and the broken-lane number.
     - benilo_tx and benilo_rx in rtl/; every logic bench case runs both tops
       on their own clocks through the sideband; sideband_reset case (request
       while benilo_tx is held in reset): pass in CI.
   * - 2
     - Frequency acquisition can end at the edge of the lock range and accept
       an unlocked ring, since a pulled ring can pass the count.
     - Blocks training on a good link
     - Find both ends of the band of locked codes and set dac_code to its
       midpoint. The model carries the pulled beat frequency.
     - Logic bench case band_edge (edge code just outside the lock range,
       pulled and counting 32; trained code within one of the true midpoint)
       and band_cut: pass in CI.
   * - 3
     - The data-mode tuning loop dithers by a full DAC step when adjacent
       codes sit either side of the lock point.
     - Costs sampling_phase in data mode
     - A dead band wider than one DAC step: two SPD samplers about 40 ps
       apart, and the code moves only when both agree. Sampling phase is
       checked in data mode as well.
     - spd cell with its bench (spd_dead_band at three corners, CI) and logic
       bench case spd_track: pass in CI.
   * - 4
     - A constant framing word cannot show a whole-word skew.
     - Leaves lanes a word apart in data
     - Send 0x00FF in one word of every eight and zeros in the others, and
       align the lanes on its arrival.
     - Logic bench case word_latency (one lane a whole word late): pass in
       CI.

Third review: two-die logic, tuning and model
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - 9
     - The SPD decided lock and lost lock. With 6 ps rms on its sampling
       instant and the crossing 4 ps from a sampler, a 64-word run is almost
       never constant, so every locked code reads as unlocked. A 10 to 20 ps
       dead band is also narrower than one deskew step at ss_hot.
     - Blocks every training row and every PRBS row
     - Lock and lost lock by the count alone. The SPD only tracks, with a
       sampler agreeing at 56 of 64, two runs before a step, and a dead band
       of 35 to 50 ps with the crossing put in its middle.
     - Logic bench case spd_track (6 ps rms on the SPD, crossing 0 to 2 ps
       inside the band, 10,000 words): no lost-lock flag and no code step,
       pass in CI. spd bench: dead band 41.0, 39.2 and 41.2 ps at tt, ss_hot
       and ff_cold, and 44.0 and 48.3 ps at -40 C with tt's and ss_hot's
       process and supply (CI, schematic); with the passives crossed against
       the transistors 57.2 and 28.2 ps, listed in signoff/pending. The logic
       fault (a lock test that trusts the SPD) is caught by the logic bench,
       and a circuit fault in the SPD by the spd bench. The fault first drew
       the late clock's gate load at 0.15 um instead of 1 um; since the dead
       band is made of matched inverter chains it draws the early path's
       narrow pfet 0.5 um long instead of 0.15 um, and the dead band turns
       negative (-133 ps at tt, fault run on the schematic).
   * - 10
     - The transistor lane compares from bit 24 (20 ns) while nothing shows
       that the lane clock's phase has settled by then.
     - Costs margin on the eye-centre check
     - The model waits 8 words after each code change, and the lane bench
       reports the lane clock's phase at the first compared bit against its
       final value.
     - lane_long prints clock_phase_step_ps at every corner (CI): 2.4, 1.5
       and 0.5 ps at tt, ss_hot and ff_cold.
   * - 11
     - An open or stuck-low lane reads all zeros, which the PRBS7 recurrence
       accepts, so the lane is never called broken and bit slip times out
       before REMAP.
     - Blocks repair_time for the commonest defect
     - The checker counts any run of more than seven equal bits as an error.
       A lane with no failing code, or without the framing word, is broken
       and repaired.
     - Logic bench cases open_lane and stuck_lane, each repaired onto the
       spare within 3,000 clocks: pass in CI. The model bench trains with
       lane 3 open at every corner (repair_time).
   * - 12
     - A 1 us gap of the forwarded clock in data mode slips clk_word 12 bits
       against the data with no flag, and a restart while benilo_tx sends
       framing words finds no eye.
     - Silent failure in the field
     - The count keeps running in data mode as a watchdog, and every training
       begins with a sideband PRBS command and a lane-map reset.
     - Logic bench cases clock_gap (flag, retrain, data correct after),
       restart_frame and mode_change (long to short, full training): pass in
       CI.
   * - 13
     - At ff_cold a forwarded clock at 0.8 x f(0) lies inside the lock range
       of code 0, so the search locks at code 2 and trains at 544 Mb/s with
       no flag.
     - Minor
     - A lock band whose midpoint lies within 16 codes of code 0 or 255 flags
       the clock as out of range and stops. A band cut at an end is kept.
     - out_of_range_flag in the model bench at all three corners (CI): flag
       set at all three corners. Logic bench cases fwd_slow, fwd_fast and
       band_cut: pass in CI.

Review of the long-route lane on the schematic
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - 14
     - The slicer decides about 95 ps after its clock crosses mid-rail, so a
       code choice that puts the clock crossing on the eye centre samples
       0.12 to 0.15 UI right of it.
     - Costs margin; blocks sampling_phase in a model without it
     - The characterisation measures the decision instant by an input step
       swept in time through the deskew's own clock edge, and the model
       samples there.
     - slicer_decision in every parameter file (93.8, 121.1 and 71.9 ps at
       tt, ss_hot and ff_cold in the characterisation runs). lane_long prints
       sampling_offset_ui, held to 0.08 UI by the project row sampling_offset
       at every corner: -0.021, +0.011 and -0.043 UI at tt, ss_hot and
       ff_cold in the last CI run. The first training at tt decided
       0.086 UI late, because the
       model's clock latency came from a bench-driven lock sweep; the
       characterisation now takes it from the real clock path (noted among
       the design failures).
   * - 15
     - With every supply 20 mV down the lane clock moves about 75 ps against
       the incoming clock while the data path barely moves.
     - Costs margin in silicon
     - Measure the clock path's delay against a common supply step at each
       corner, and carry it in the budget. A lower-delay deskew or a
       regulated clock-path supply is later work.
     - Recorded run sweeps/drift.py (schematic blocks and the extracted
       ring, make drift): slicer clock against data +71.7/-66.1 ps at tt,
       +101.0/-93.2 ps at ss_hot and +50.0/-51.3 ps at ff_cold for
       -20/+20 mV, of which the deskew carries 29 to 61 ps. model/budget.py
       takes 5 mV of wander after training at that sensitivity (18, 25 and
       13 ps). The SPD loop does not correct it,
       because the SPD's own deskew drifts too. Open as a design concern.
   * - 16
     - The ring's f(255) at ss, 1.71 V, -40 C is only 6% above 660 MHz before
       extraction, and the locked corners miss the ring's slowest case.
     - Costs margin; ring_fmax at risk once extracted
     - A locked row of the ring's own configuration holds f(255) at both ends
       of the temperature range at every corner.
     - signoff/ilo_ring.toml with bench ring_top on the extracted ring in CI
       (ring_fmax_drawn). The first extraction, with the schematic's sizes,
       left the ring below 650 MHz at ss, 1.71 V, -40 C (about 10 fF of wire
       a tap against the 2 fF estimate); with the bias diode cut from 6 to 3
       units the row is met on the extraction, lowest 738.7 MHz at ss,
       1.71 V, -40 C, which also meets the 720 MHz design target. The
       crossed-corner ring runs on the extraction meet every ring row.
       Closed.
   * - 17
     - The PRBS rows passed on codes that the bench chose from its own
       knowledge of the TX clock.
     - Bookkeeping
     - The lane benches take every code from the logic's training on the
       model.
     - lane_long takes dac_code, phase_sel, spd_code and lane 8's deskew_code
       from the train case of the logic bench on the model at its corner, and
       no code any other way. Closed.
   * - 18
     - clk_rx holds its last state with no forwarded clock, so one injection
       device stays on, and at ff_cold its outputs can rest at 0.75 V drawing
       570 uA.
     - Minor
     - Characterise the ring's free-running frequency in the idle state that
       the chip really has. A defined idle state of clk_rx is not yet
       designed.
     - Recorded run (sweeps/crossed.py, clk_idle): after the clock stops one
       output stays at the supply and the ring runs 1.6 to 9.8% slow; with no
       clock ever both outputs rest at a middle level (0.73 V and 570 uA at
       ff_cold). The characterisation measures f(code) in that idle state. On
       the extracted ring with its 3-unit bias diode, the idle state takes
       f(255) at ss, 1.71 V, -40 C from 766.6 to 683.4 MHz, above 660 MHz.
       The defined idle state stays listed in signoff/pending.
   * - 19
     - The TX pad had no ESD, and the TX serialiser clock is an ideal pulse
       of exact duty cycle.
     - Minor
     - The TX pad gets the same kit ESD pair as rx_pad, and a lane run with
       the TX clock at 45/55 duty cycle is recorded.
     - tx_driver carries the pair, and lane_long runs with it at all three
       corners (CI). make tx-duty: the long-route lane at tt with the TX
       clock high 45% and 55% of its period has 0 errors in 137 bits and an
       eye of 0.547 and 0.563 UI against 0.656 at 50%, with the decision
       within 0.017 UI of the eye centre, since the forwarded clock carries
       the same duty error. Run on the driver before its segments were
       reweighted for the short route, which moved the long route's levels
       by less than 2 mV. Closed.
   * - 20
     - make lane in a fresh clone ended in make's error 2 after 13 minutes
       and never drew the eye plot, because signoff sim failed on a row with
       no value.
     - Blocks the main job for every new user
     - The main job finishes and draws its plots whenever the lane ran, says
       which rows are open, and fails on a failed simulation or a bit error
       only.
     - scripts/lane_job.py behind make lane. Both README commands were run in
       a fresh clone with an empty HOME before each release of the
       datasheet: make lane finishes with exit 0, prints the lane's figures
       and the open rows, and draws the eye and training-trace plots, and
       make test runs as .ci/run in a clean clone (green in 74.1 minutes in
       the last run). The README records both runs.
   * - 21
     - At ss_hot the whole lane with its deskew code at 38, 77 or 83 stopped
       on "timestep too small" at 50.2 ns on the inner node of the victim
       pad's clamp to vss.
     - Blocks every lane row at random
     - The clamp's sidewall junction changes its depletion-charge formula at
       0.1 V of forward bias. Its 1.3 fF is folded into the area (perim 0) at
       both pads.
     - Recorded runs of the whole lane at ss_hot (DAC 169, phase 1) at deskew
       codes 38, 77 and 83: each ran through on the first KLU attempt (1121,
       1286 and 995 s). The lanes run on the logic's codes at every corner in
       CI.

Review of the trained lane, the drawn ring and the logic
--------------------------------------------------------

The trained lane, the drawn ring and both controllers were read again from their netlists,
extraction, lane decks, waveforms and RTL, with short runs outside the sign-off (slicer-pair
replays of the saved lane waveforms with the clocks shifted, the spd bench with falling tap steps,
and placement of benilo_rx with OpenSTA at several Liberties). Findings 27 and 38 are closed by the
flow bench of the sign-off. The others wait for the repairs that follow it, and each stands in
``signoff/pending`` under its own key until then.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - 22
     - The characterisation runs every clock-path run on the first mode's
       route, so the short route's model has 5 mm data and a 25 mm clock,
       and the short lane is trained 25 to 60 ps from failing. Its eye at
       ref +/-60 mV is 0.590, 0.442 and 0.684 UI against 0.844, 0.797 and
       0.875 UI at 120 mV about mid-swing.
     - Costs the short route's margin
     - Clock path, lock range and locked phase characterised on the mode's
       own route, the slicer's decision instant at that route's ref, and the
       short lane judged at ref +/-60 mV.
     - Both lane benches print eye_width_ref_ui and sampling_offset_ref_ui,
       held within +/-0.08 UI by the project rows sampling_offset_ref_long
       and sampling_offset_ref_short. Schematic lane runs on the lane
       benches' own characterisations (commit a18ba03): the short route's
       eye at ref is 0.589, 0.442 and 0.682 UI at tt, ss_hot and ff_cold,
       with decisions -0.040, -0.005 and -0.033 UI from its centre; the long
       route's 0.621, 0.621 and 0.581 UI, -0.019, -0.003 and -0.055 UI. The
       margin scan at ss_hot (make margin, on the circuits of commit
       b7ff7a1) finds the short lane error-free from -200 to +175 ps about
       its trained point and the long lane from -275 to +275 ps, and whole
       lane runs at each edge's deskew code (short 14 and 38, long 22 and 58)
       are error-free in 131 bits each. Closed.
   * - 23
     - The ring's tails are in triode at the trained codes, so the DAC sets a
       gate voltage rather than a current and the ring moves 0.55 MHz a mV
       at ss_hot.
     - A 5% supply change after training fails the long-route lane with no
       flag, since data-mode tracking steers only the DAC; training must be
       restarted after the supply moves by more than 20 mV.
     - Tails that stay saturated at the top code, or a replica-biased ring
       supply, and the ring drawn again.
     - A project row on the clock path's delay against supply. Later work,
       after the specification is built (ring-tail-saturation).
   * - 24
     - The SPD's tap buffer samples a falling tap edge 50 to 90 ps earlier
       than a rising one. At ss_hot on the trained codes both samplers read
       high in every period, so data-mode tracking would move the ring at
       once, and with a falling step at ss, 1.71 V, -40 C the dead band is
       50.5 ps.
     - The tracking loop moves the trained ring in data mode
     - A symmetric tap buffer and a dead band from matched transistor
       stages, both tap edges and the tap's duty cycle characterised.
     - The SPD's tap buffer is complementary and its dead band is made of
       matched inverter chains. The spd bench steps the tap both ways and
       prints dead_band_ps, dead_band_fall_ps and edge_skew_ps, held by
       project rows at every corner and at -40 C: 38.8 to 45.6 ps rising,
       38.6 to 48.1 ps falling and -0.8 to +3.9 ps of skew, and 39.2 to
       45.6 ps at the four crossed corners (schematic). The lane benches
       save both SPD outputs and print spd_split_fraction: 1.00 at ff_cold
       on both routes and 0.00 at tt and ss_hot, where both samplers read
       alike on the trained codes (schematic lane runs of commit c518968).
       Open: the model's SPD instants do not yet place the crossing inside
       the transistor SPD's dead band (pending, spd_split_long and
       spd_split_short).
   * - 25
     - The unterminated short route rings to 2.07 V and -0.39 V at the pad at
       ff_cold, so the slicer's input pair sees up to 2.28 V.
     - Device stress in silicon
     - Short mode's edge rate or impedance set to keep the pad inside the
       kit's limits for its 1.8 V devices.
     - Highest and lowest pad voltage in the lane benches (pad_max_v,
       pad_min_v, pad_stress_v), held at 1.95 V by the project rows
       short_pad_stress and long_pad_stress, the kit's limit for its 1.8 V
       FETs (SkyWater SKY130 PDK documentation, Device Details, 1.8V NMOS
       FET and 1.8V PMOS FET, operating voltages where the SPICE models are
       valid). Open: the short route's pad reaches 2.118, 1.978 and 2.281 V
       at tt, ss_hot and ff_cold and the long route's 2.007 V at ff_cold
       (schematic lane runs on commit b7ff7a1). Three driver settings and
       three more trials did not bring the short route under 1.95 V, since
       the excursion is the neighbours' crosstalk onto a victim held by its
       own driver (Design failures); both rows stand in signoff/pending.
   * - 26
     - Locked tap steps are 187, 205, 205 and 238 ps at tt, and p0 and p4 are
       high 46.7 and 44.7% of the period, because the injection devices pull
       them low for half a period.
     - Minor
     - The characterisation measures tap spacing and duty cycle, and the
       model uses both.
     - The clock-path run measures each tap's duty cycle ({route}_tap_duty)
       beside its spacing, and the model's SPD samples the tap high for that
       share of the period; the model bench's unit test sweeps the SPD across
       a falling tap edge with a 45% duty cycle. make params at tt on commit
       610d4f3 measured p0 and p4 high 45.8 and 45.7% of the period and the
       others 48.0 to 48.5% (schematic, extracted ring). Closed; the model
       and lane benches of each CI run log it at every corner.
   * - 27
     - clk_word was timed at 6.0 ns at the slow Liberty, a rate that the ss
       ring cannot reach, while ss at 1.60 V is slower cold than hot. The
       6-bit clk_fwd counter missed 1.667 ns, ABC built ripple carries from
       maj3 cells, the register read was combinational and one reset
       synchroniser drove every flop through a buffer chain.
     - Blocks every flow row
     - clk_word timed at 10.8 ns at ss, 1.60 V, 100 C and at ss, 1.60 V,
       -40 C, and at 6.0 ns at ff, 1.95 V, -40 C in a second timing session;
       a toggle flop and a 5-bit counter for clk_fwd; maj3 kept out of
       synthesis; registered read data; no reset on the word pipeline's
       data flops; a register stage after the framing-word search, after
       the lane map and after the phase choice; the eye search's reference
       lane registered before its width, and per-lane copies of its step,
       state and last-word strobes.
     - The flow bench in the whole sign-off run of CI on commit ccbdbb2,
       extracted routing: setup +0.237 ns at the worse of ss, 1.60 V, 100 C
       and -40 C, hold +0.115 ns, +1.287 and +0.101 ns at ff, 1.95 V, -40 C
       at 6.0 ns, DRC and antenna 0, for the worse of both tops; every flow
       row met, the same figures as make flow on commit 4b69b52. Closed.
   * - 28
     - With lane 5 open, a short reset of benilo_tx during the verify or in
       data mode puts its lane map back while benilo_rx keeps the remap, and
       the link reports trained with every word wrong.
     - Silent data corruption
     - DATA carries the broken lane, benilo_tx holds ack high for 16 words
       after its reset, and benilo_rx flags an ack without a request.
     - Logic bench cases for each phase of the verify, the DATA handshake
       and data mode. Open, not built (tx-reset-lane-map).
   * - 29
     - A verify with errors ends training instead of remapping.
     - A repairable link fails
     - Errors on exactly one lane in a verify with no remap yet remap that
       lane and verify again.
     - Logic bench case. Open, not built (verify-repair).
   * - 30
     - The mode-change case prints the short route's sampling phase without
       judging it, no case reaches the tuning, eye search, bit slip, verify
       or flush time-outs, out_of_range repeats fwd_slow, and a clock lost
       during the SPD reference ends in the SPD flag.
     - Untested paths
     - The short route's sampling phase judged at 0.08 UI, one case for each
       time-out, and clock loss in every step flagged as clock loss.
     - Logic bench. Open, not built (logic-bench-exits).
   * - 31
     - A spare with no eye raises no flag.
     - Minor
     - A flag.
     - Logic bench case with the spare open. Open, not built
       (spare-no-eye-flag).
   * - 32
     - Verilator stops with an internal error in regs.sv when both register
       write enables are tied constant.
     - Minor, integration
     - regs.sv elaborates with a constant write enable, or the fault stands
       as a tool row with its smallest case.
     - A build test of both tops with the register port tied off. Open, not
       built (register-port-tied-off).
   * - 33
     - The eye scan steps UI/64, so the model and transistor eyes fall in one
       bin at ss_hot and model_agreement reads 0.0%.
     - Minor
     - A scan step of UI/256 or less.
     - The eye scan steps UI/1024 in the lane benches and the
       characterisation, with unit tests of the step's error. At UI/256 the
       long route's model and transistor eyes still fell in one step at
       ss_hot; at UI/1024 they read 0.639 and 0.641 UI (0.31%, lane_long at
       ss_hot on commit c36e394, schematic). Closed.

Review of the revised plan
--------------------------

The plan's changes after the review above were read once more by hand, with the kit's Liberty
tables and a ring_top run at ss, 1.89 V, -40 C (893.3 MHz on the extraction). The word-clock
timing per Liberty corner held in every case tried.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - 34
     - benilo_tx resets one word after benilo_rx raises req with DATA, then
       holds ack high, and benilo_rx takes that ack as its answer and enters
       data mode with the lane maps apart.
     - Silent data corruption
     - benilo_tx never acks a command it has not acted on, and benilo_rx
       takes an ack still high 8 words after it dropped req, or an ack with
       no request, as the other die's reset.
     - Logic bench cases with a request outstanding, with ack high and idle
       just before a request. Open, not built (tx-reset-lane-map).
   * - 35
     - Tracking the rising tap edge only makes the SPD reference time out at
       ff_cold whenever code 0 falls within 617 ps after a rising edge.
     - Blocks training at ff_cold
     - Withdrawn: the sweep takes whichever edge it meets first and records
       its polarity, and tracking follows it.
     - As built in ring_tune. The complementary tap buffer puts a falling
       tap edge's instant within 3.9 ps of a rising one's at every corner
       and at -40 C (spd_edge_skew rows). Closed.
   * - 36
     - A 56-of-64 majority at each of 40 reference codes would take training
       to 4,710 clocks.
     - Would fail repair_time
     - The reference takes 4 decisions a code, and the 56-of-64 rule is for
       tracking only.
     - As built. repair_time in the model bench: 1733 clocks at tt in the
       CI run of commit ccbdbb2 (model).
       Closed.
   * - 37
     - Moving on by half the dead band after the early sampler flips puts
       both samplers on one side of the crossing.
     - Costs sampling margin in data mode
     - spd_code set to the middle of both samplers' flip codes.
     - As built in ring_tune. spd_split_fraction in the lane benches, held at
       0.9 or more by project rows: met at ff_cold, missed at tt and ss_hot on
       both routes (finding 24, pending).
   * - 38
     - The module table described fclk_div as a 6-bit counter on clk_fwd,
       about 2.1 ns at ss, 1.60 V, -40 C against 1.667 ns.
     - Low
     - A toggle flop and a 5-bit counter on its half-rate output.
     - fclk_div as built, with the half-rate clock declared after the tree:
       in make flow on commit 4b69b52 the toggle flop meets 1.667 ns with
       +0.266 ns at ss, 1.60 V, -40 C and the counter +1.341 ns there
       (extracted routing), and the flow bench of the CI run on commit
       ccbdbb2 meets every flow row with the same figures. Closed.

Review of the routed logic and the sign-off's cost
--------------------------------------------------

The routed logic and a whole sign-off run were read again: the flow scripts and constraints
against the RTL, a synthesis of each logic block alone with the typical Liberty, and the run
folders of a clean-clone sign-off (characterisation logs, deck sizes, point counts and
waveforms).

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - 39
     - The eye search's three strobe copies (coarse, fine left, fine right)
       were packed vectors, and synthesis merged each set of 17 into one
       flop, because Yosys's wreduce narrows a kept cell.
     - Timing closed by accident
     - The copies as unpacked arrays with a reset loop a lane, and a count
       after synthesis that fails the flow bench when a kept set holds
       other than lanes times width flops.
     - The flow bench. ORFS synthesis of benilo_rx now keeps 17 flops in
       each strobe set, 85 step and 68 state flops; the old RTL gave 1, 1
       and 1, which the count rejects. In the CI run of commit c908ce4
       the flow bench counted 17 flops in each strobe set and in the
       apply strobe set of attempt 6 (Design failures, Logic flow), and
       met every flow row. Closed.
   * - 40
     - The first model or lane bench at a corner characterised, and the
       others copied its parameter file from a folder above their own.
     - Benches shared results
     - Every model and lane bench characterises for itself in its own run
       folder, and only the routes that its figures use.
     - The CI run: each model and lane bench's log names the routes it
       characterised in its own folder. In the CI run of commit c908ce4
       each of the nine model and lane benches logged its own
       characterisation. Closed.
   * - 41
     - A characterisation cost 13 to 15 CPU-minutes against the plan's 2,
       and the extracted ring held 251 devices against the schematic's 75.
     - CI cost
     - The cuts of the parameter comparison (Model and characterisation in
       the datasheet), and the ring's parallel fingers merged in the netlist
       that every bench simulates.
     - Characterisation CPU printed by each bench, and CI wall time.
       In the CI run of commit c908ce4 one route's characterisation took
       5.2 to 7.8 CPU-minutes (3.2 to 5.1 in the less loaded CI run of
       commit 1342d8c) against 6, and the whole run 43.1 minutes. Open
       in part: the 6 CPU-minutes are missed at six of nine
       characterisations when the machine is oversubscribed.
   * - 42
     - The model's locked phase against detuning follows Adler's asin with
       the measured lock range; the transistor points lie about three times
       flatter, 104 to 118 ps rms from that curve.
     - Model fidelity in data mode
     - The measured latency against detuning as a table, with the misfit
       printed by the model bench.
     - Open, later work with data-mode tracking (model-locked-phase). The
       characterisation still prints its Adler misfit (127 to 140 ps rms).
   * - 43
     - The characterisation's ring decks carried no SPD or dummy on the
       taps, which the ring bench and the lane carry.
     - Minor
     - The lane's tap loads in those decks.
     - The parameter comparison. The tap loads slow the ring table by
       about 4% at code 128, as the lane runs it. Closed.
   * - 44
     - The fast session printed slacks but not the period that it timed.
     - Minor
     - The fast session writes each clock's period, and the flow bench
       checks the word clock against 6.0 ns (benilo_rx) and 13.333 ns
       (benilo_tx).
     - The flow bench, whose parser has unit tests with a wrong and a
       missing period. A benilo_tx fast session rerun at 10.8 ns fails the
       check. The CI run of commit c908ce4 read 6.0 and 13.333 ns. Closed.
   * - 45
     - fclk_div takes the raw reset with its release untimed, which the
       constraints did not say.
     - Minor
     - The constraints state why: fclk_div is a free-running divider whose
       first fclk/64 period may be irregular.
     - The comment at the reset's false path in the benilo_rx constraints;
       the flow bench meets its hold rows. Closed.

Review of the plan's changes for the sign-off's cost
----------------------------------------------------

The changes above were read once more by arithmetic alone, against the project as built and the
last CI run's figures.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - 46
     - With nine characterisations and three lanes a corner, about 35
       threads are runnable on 8 cores beside the flow, so a run of 60
       minutes cannot be met.
     - A target that cannot be met
     - The whole run at most 70 minutes, aim 60; the flow starts first and
       is named as the remaining pool.
     - The CI run's wall time. The CI run of commit c908ce4 took 43.1
       minutes on 8 cores (36.8 for commit 1342d8c). Closed.
   * - 47
     - Limits of twice each bench's last wall time would fail a model bench
       that characterises for itself, and ring and deskew have taken 28 and
       30 minutes at ss_hot under full load.
     - CI failure
     - Limits from the worst wall time under full load, at least three times
       the bench's CPU budget.
     - The limits in the sign-off configuration (model 45, lanes 60, ring
       and deskew 45, flow 80 minutes). No bench of the CI run of commit
       c908ce4 came near its limit (lanes at most 27.1 minutes). Closed.
   * - 48
     - One-route parameter files stopped the model: it required every long
       and short parameter, and the clock-side names carried no route.
     - Every model and lane bench fails
     - Route names on the clock-side parameters and the slicer's decision
       instant; the model loads only the routes given by +routes and, with
       one route loaded, runs it in either mode; make params characterises
       both routes.
     - The model's unit tests (a short-only file trains the short route,
       and a route the file lacks fails), the lane and model benches, and
       the logic bench's mode-change case on the committed two-route file.
       Each lane and model bench of the CI run of commit c908ce4 trained
       on its own route's file. Closed.
   * - 49
     - A locked-phase table from the lock sweep's absolute latencies would
       move the lane clock by about 50 ps.
     - A row missed
     - Differences anchored at the clock-path run's code, judged on points
       the table does not hold.
     - Open, with finding 42 (model-locked-phase).
   * - 50
     - The comparison of the cuts had no short-route baseline and mixed
       circuit changes with the cuts; 25 MHz lock steps bracket an edge only
       to 12.5 MHz.
     - Errors of the cuts hidden
     - A full characterisation of each route on its own clock as the
       baseline, each cut compared with it alone, circuit changes apart, and
       each lock edge bisected.
     - The parameter comparison in the datasheet (Model and
       characterisation), with the circuit changes in a table of their
       own; each lock edge is bisected to 3.5 MHz. Closed.

Review of the SPD and the pads on transistors, and of the benches' numerics
---------------------------------------------------------------------------

The clean-clone CI run of commit 14c46c7 was read again with short runs of its own at tt on the
long route: the clock-path deck with the real SPD at three DAC codes, the recorded ring tap
replayed into the SPD and its deskew, the tap buffer on that tap beside the characterisation's
step, the lane at two relative tolerances, and a reduced deck of three transmitters, the short
route and the pads at tt and ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - 51
     - On the trained codes both SPD samplers read the tap high in every
       compared period at tt and ss_hot (spd_split 0.00). The ring tap's
       edges are 119 ps rising and 188 ps falling (20-80%), while the
       characterisation drives the SPD with a 60 ps step through 200 ohm
       and the spd bench with a 1 kohm source; the tap buffer's first
       inverter trips below mid-rail, so on the real tap the edge skew is
       about 33 ps and the model's instants are about 46 ps late.
     - Training unsound on transistors
     - The tap buffer trips at mid-rail on the tap's own slopes; the spd
       bench and the characterisation replay the ring's own tap; one pair
       of instants for each tap edge in the model.
     - spd_split rows at three corners on both routes, the spd bench on
       its replayed tap, and a unit test of a slower synthetic edge. The
       replay and its bisection are built (tests/test_spd_tap.py holds the
       synthetic edge), and the parameter file takes a pair of instants
       for each edge of the tap that the first route's clock-path run
       records, on the SPD's second clock edge; the model samples with the
       pair of the nearer tap edge (tests/test_model.py holds the two pairs
       unequal). make spd-tap (README, SPD on the ring's own tap) puts the
       step's instant of before 10 to 47 ps after the tap's, part of it
       because the step's bisection timed the SPD's first clock edge from
       its operating point, which the samplers take 7 to 15 ps later than
       a running clock's; on the long route's recorded tap the edge skew is
       -14.1 ps at tt, -1.6 at ss_hot and -35.9 at ff_cold. The spd bench
       now runs its own ring at the lock band's middle and replays that tap
       (finding 64). With the clock path at the lock band's middle and the
       SPD reference's 8-code margin (finding 53), spd_split was 1.00 at
       tt, ss_hot and ff_cold on both routes in the clean-clone run of
       commit 4cdc1b4 (SPD deskew 59, 67 and 32 on the long route, 59, 66
       and 33 on the short one). The tap buffer is not mended: on the ring's own
       tap at the lock band's middle its edge skew is -32.8 ps at tt and
       -50.0 ps at tt, -40 C, and three recorded attempts (sizes, threshold
       flavours, a differential front end against vdd/2; README, SPD on the
       ring's own tap) did not hold +/-10 ps at every corner. spd_split
       closed; the tap buffer open (spd_edge_skew, spd_edge_skew_cold).
   * - 52
     - The model holds tap 0's duty cycle at the clock-path run's code,
       while the locked tap's falling edge moves 7.2 ps a DAC code and its
       rising edge 3.1 ps.
     - Model fidelity at the trained code
     - The clock-path run at the code that training picks, and the tap's
       edges against detuning from the lock sweep.
     - The model bench's tap-edge figures. The clock-path run now sits at
       the middle of its route's lock band in DAC codes, the code that
       training picks (81 at tt on the long route in the model and lane
       runs of this work, against 76 before), with a unit test of that
       code; the tap's edges against detuning and the model bench's figure
       at a code 8 from the centre are not built. Open (spd-own-tap).
   * - 53
     - The lane runs fixed codes, so nothing sees the tracking loop walk:
       at tt the samplers' agreement would step the DAC about five codes,
       moving tap 0's rising edge about 16 ps after the eye was trained.
     - Silent loss of timing margin in data mode
     - Findings 51 and 52, and a logic-bench case in data mode on
       parameters characterised with the replayed tap that checks that the
       DAC holds its trained code.
     - The logic cases spd_hold (nominal typical parameters, made by make
       params from the replayed tap: the DAC holds 81 through 10000 words
       of data mode with 6 ps rms) and spd_margin (the tap's crossing moved
       to about code 3: the reference passes it for the next crossing, at
       code 80, and the DAC holds there). At ss_hot the trained SPD deskew
       had been 7 on the long route and 2 on the short one, next to code 0;
       the reference now keeps a crossing only if its middle lies at least
       8 codes up (67 and 66 at ss_hot in the lane runs apart). The lane
       benches do not yet print the split band in codes. Partly closed
       (spd-own-tap).
   * - 54
     - The lane and clock-path decks cap the time step at 20 ps and the
       lane runs at reltol 2e-3; a finer replay puts the SPD clock 9.4 ps
       earlier, and reltol 1e-3 moves the lane clock by 2.9 to 5.8 ps.
     - Figures near their limits can move with the solver
     - A convergence table of both decks at one corner, and settings
       adopted where the clock edges move by at most 2 ps.
     - The convergence table (README, Solver settings; doc/convergence_tt.md
       from make convergence): at tt on the long route the lane and SPD
       clocks of the 20 ps runs lie 10 to 16 ps and of the 10 ps runs 3 to 4
       ps from the 5 ps run, and the relative tolerance moves nothing at 5
       ps; a 2.5 ps run puts every edge of the 5 ps run within 1.2 ps. The
       lane and clock-path decks run at 5 ps and reltol 1e-3, and every
       row is judged at them in the CI run under Results. Closed.
   * - 55
     - A failed meas keeps its old value, and the characterisation's
       slicer and SPD bisections looped tran and meas without resetting
       it, so a run that stopped short would move a parameter with no
       message. The ring deck's comment that a stale edge is never used
       was untrue.
     - A wrong parameter with no message
     - Every measured vector of a control block starts from an impossible
       value and ends its deck when it keeps it; the Python runners stop a
       bench on any failed-measure line of ngspice's output.
     - tests/test_failed_meas.py: a deck whose measure fails stops the
       bench through the runners that the benches use, a loop whose second
       measure fails never returns the first run's value, and every
       measure of the block decks and the characterisation's control
       blocks is guarded. The spd, slicer, ring and deskew benches at tt
       then gave the figures of the CI run of commit f2b4cf1 to the digits
       that the README prints. Closed.
   * - 56
     - Three figures for one dead band: 40.0 ps on the spd bench, 32.8 ps
       in the typical parameter file, about 35 ps on the replayed tap.
     - Two sources for one figure
     - One tap source, the replayed ring edge, in the bench and in the
       characterisation.
     - The dead-band rows and the model's parameter within 2 ps at each
       corner. Both now come from one source, the tap that a clock-path run
       records at the lock band's middle, replayed: the spd bench's own run
       at tt gave 39.06 ps on both edges, as the typical parameter file's
       instants do (the model bench prints spd_dead_band_ps and
       spd_dead_band_fall_ps). In the clean-clone run of commit 4cdc1b4
       the two benches gave 39.06 and 39.06 ps at tt, 43.75 and 45.31 ps at
       ss_hot and 37.50 and 37.50 ps at ff_cold, the same on each bench.
       Closed.
   * - 57
     - Documents: the merged ring's agreement given as 0.01% where ff_cold
       was not run; the DAC settling time constant given as 2 to 3 ns in
       one place and 21.0, 28.1 and 15.7 ns in another; the codes table
       against the pending list; the failure notes' lane-clock settling of
       0.3 ps against their own table's +2.2 to +5.3 ps.
     - Documents
     - Each figure from one named run.
     - The README states the agreement at tt and ss_hot and 0.1% at
       ff_cold, gives 2 to 3 ns as the tolerance on the 21.0, 28.1 and
       15.7 ns constants, and takes its codes and results from one CI run;
       the failure notes and the lane bench's comment give the measured
       lane-clock step. Closed.
   * - 58
     - Both route ladders coupled with kl = kc/4, which no microstrip or
       stripline does; with kl >= kc a 5 mm line reaches at most about
       -32 dB at its far end, so the short route's -30 dB was met only by
       an unphysical ladder.
     - The channel is unphysical, and a met row rests on it
     - kl >= kc on both ladders' external inductance; the short route's
       row takes the worse of its two ends; the route benches print both
       ends and kl/kc, which the lock holds at 1 or more.
     - The route benches: long route 6.25 dB, far end -19.50 dB, near end
       -14.55 dB; short route 1.30 dB, near end -29.50 dB, far end -36.57
       dB; kl/kc 1.10 on both, read back from the simulated ladder; the
       pulse of each route against an inverse FFT of its S21. Every lane
       row rerun on the refitted routes in the CI run under Results.
       Closed.
   * - 59
     - The device that bears the pad's excursion is the slicer's PMOS
       input pair (tail and bulk up to 2.30 V above its gate at ff_cold on
       the short route), and the off termination switch sees 2.00 V; the
       kit's ESD diodes clamp none of it.
     - 1.8 V devices overstressed on every aggressor edge
     - The stress figure per device across any two terminals; 5 V parts
       where no gain is needed and a shielded 1.8 V input pair.
     - The pad stress rows per device at three corners on both routes.
       Open (short_pad_stress, long_pad_stress, device-stress-per-terminal).
   * - 60
     - No driver setting meets the pad row: the best was 1.949 V at tt and
       2.070 V at ff_cold, and slower turn-on alone lets the victim float.
     - The limit is not reachable from the driver
     - The fix is on the receiver; edge-rate control may stand beside it,
       never with the pad undriven.
     - The lane rows. Open (short_pad_stress).
   * - 61
     - The victim's own transmitter pad reaches 2.072 V at tt and 2.194 V
       at ff_cold on the short route, and no row holds it.
     - Stress unmeasured on the core die
     - The same per-device figure for the transmitter's pad devices.
     - A transmitter pad stress row at three corners. Open
       (tx-pad-stress).
   * - 62
     - The pad's extremes are judged on one PRBS alignment after 20
       settling bits, so a fix can pass on a lucky pattern.
     - A fix can pass on a lucky pattern
     - A short bench of its own on a deliberate worst case.
     - That bench's rows at three corners. Open (pad-stress-worst-case).

Review of the plan's changes for the SPD, the routes and the pads
-----------------------------------------------------------------

The changes above, with the plan's new text for rx_pad, the SPD, the routes and the model, were
read once more against the project as built, with an operating point of the kit's PMOS devices
and a nodal model of the ladders, which reproduced finding 58's figures.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - 63
     - A slicer input pair of the kit's 5 V PMOS carries 0.39 uA against
       the 1.8 V device's 41 uA at ss, 1.71 V, -40 C with ref at 0.55 V,
       so it cannot decide within a UI.
     - A fix that would break the slicer rows
     - The input pair stays a 1.8 V device and is shielded; 5 V parts only
       where no gain is needed; the slicer bench reruns its ref range,
       offset and aperture on the shielded input first.
     - The slicer rows on the shielded input. Open (device-stress-per-terminal).
   * - 64
     - The spd bench is a deck bench at three corners and at -40 C, and no
       bench records a ring tap at -40 C, so replaying the clock-path
       run's tap cannot feed it.
     - A work item that cannot be built as written
     - spd becomes a command bench that runs its own extracted ring, DAC,
       clk_rx and tap loads, locks at the band centre that it finds, and
       replays that tap into the SPD.
     - The spd bench's rows and the model bench's agreement figure. The
       spd bench is that command bench (benches/spd.py, with the ring,
       lock and clock-path jobs of the characterisation): at tt it locked
       at DAC 81 and gave dead bands of 39.06 ps and an edge skew of
       -32.81 ps, about 5 CPU-minutes a corner and temperature; the
       deliberate early-pfet fault gives -136 ps. In the clean-clone run of
       commit 4cdc1b4 its dead bands lay within 37.5 to 45.3 ps at every
       corner and at -40 C, and its edge skew missed at all six (-31.3 to
       -50.0 ps; finding 51). Built; the edge-skew rows open.
   * - 65
     - The worst-case stress bench as first written held the victim at a
       rail while both neighbours switched the other way, which pulls the
       pad towards mid-rail, since the crosstalk at the pads has the sign
       of the neighbours' edge.
     - A check that cannot fail
     - The victim at vss while both neighbours fall and at vdd while both
       rise, edges aligned at the pad judged; a unit test fails on a
       swapped sign.
     - That bench's rows and its unit test. Open (pad-stress-worst-case).
   * - 66
     - Tap edges against DAC code from the ring table belong to a
       free-running ring, which has no phase against the injection, and a
       check against the clock-path run at the trained code reads zero by
       construction.
     - A check that cannot fail
     - Both tap edges against detuning from the lock sweep, anchored at the
       clock-path run and judged by one more clock-path run 8 codes from
       the centre.
     - The model bench's tap-edge misfit at that code. Open (spd-own-tap).
   * - 67
     - The route work would re-characterise and sign off rows at the
       solver settings that finding 54 questions and with the bisection
       that keeps a failed meas's value, and the lane CPU budget was
       measured at the old settings.
     - Figures signed off on numerics changed after them
     - The convergence table and the failed-meas guard come first, with
       the route work; the CPU budgets restated at the adopted settings,
       the whole run within 70 minutes.
     - The failed-meas guard and the convergence table landed with the
       refitted routes, before any row was signed off on them. The CI run
       of commit 32fdf14 took 82.8 minutes, with characterisations of 9.4
       to 12.7 CPU-minutes and lane transients of 21.4 to 26.6 at the 5 ps
       step, restated in the README as budgets of 13 and 28. The 70-minute
       whole run is missed on that run's machine, where the flow alone took
       60.8 minutes (31.5 in the run of commit f2b4cf1). Trapezoidal
       integration at 10 ps brought the whole run to 62.8 minutes in the CI
       run of commit 2946469, but lane_long at ff_cold stopped on an
       unresolved SPD sample; the same deck run apart under Gear at 5 ps
       puts the late sampler's threshold at the same tap-to-clock spacing,
       so the stop comes from a trained code on the sampler's decision
       point, not from the method (Design failures). Open (ci-time), until
       the SPD's own tap moves the trained code inside its band
       (spd-own-tap).
   * - 68
     - The transmitter pad stress row has no design step behind it, and the
       refitted long route's stronger near end raises it there.
     - A row added with no way to meet it
     - 5 V output devices or a cascode where the pad's excursions reach
       the transmitter's devices.
     - The transmitter pad stress row at three corners. Open
       (tx-pad-stress).

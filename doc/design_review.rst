Design review
=============

The plan was reviewed twice before design work, by reading it against the
specification and working concrete cases through it by hand. Nothing was
simulated in either review. Every fault below changed the plan, and each has
the test or run that must show it closed. Where that test belongs to a part
that is not built yet (logic, model, short mode), the row says so, and the
part stands in ``signoff/pending``.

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
     - Ring tuning from outside the lock range. At ff the ring can start
       84 to 300 MHz away from 600 MHz, the SPD then samples a beat whose
       sign alternates, and "lock when the sign alternates" fires on an
       unlocked ring. A forwarded clock outside the DAC range looks the same,
       so no time-out is flagged.
     - Blocks every training row and every PRBS row
     - Frequency acquisition first (count clk_word over eight periods of
       fclk/64, binary search, lock only at 64 +/-1), then SPD centring. A
       search that ends without that count times out with its flag.
     - Logic bench cases (ring held at 505 and 738 MHz, clock at 0.8 x f(0)
       and 1.2 x f(255)) and model bench from reset codes 0, 128, 255 at
       ss_hot and ff_cold. Not yet run: the logic and the model are not
       built. The DAC range it relies on is measured by the ring bench.
   * - 2
     - Clock detect sampled fclk/8 with clk_word. Once the ring locks both
       are 75 MHz, the sampled bit is constant and the clock is reported
       absent.
     - Blocks bring-up at its first step
     - Divide the received clock by 64 on clk_fwd, synchronise into
       clk_word, count edges in a 64-word window.
     - Logic bench cases locked at 600 MHz, free-running at 540, 606, 660
       MHz and at f(0) of ss_hot, clock absent and clock stopping. Not yet
       run: the logic is not built.
   * - 3
     - A 6-bit deskew of 504 ps at ff cannot reach the right edge of a
       458 ps eye whose left edge falls late in a 208 ps phase step; the
       centre is then 0.088 UI off.
     - Blocks sampling_phase at ff_cold
     - Deskew of 7 bits, at least 1.05 ns at ff_cold, phase scan, coarse
       sweep and fine search at both edges.
     - Deskew bench at all three corners records the range (run in CI).
       Model bench with lane skews over +/-80 ps and latency swept over one
       UI: not yet run, the model is not built.
   * - 4
     - Bit slip on PRBS7. Any shift of PRBS7 is PRBS7, so a free-running
       checker passes at every slip and words stay rotated.
     - Blocks repair_time or leaves words misframed
     - Framing word 0x00FF during bit slip, word delay 0 to 2 searched, then
       PRBS7. Amended by case 4 of the second review.
     - Logic bench with latencies of 16D-1, 16D and 16D+5 bits and lanes
       offset by 0, 1 and 2 UI. Not yet run: the logic is not built.
   * - 5
     - DAC dither under lock. With the lock point between two codes the
       code steps back and forth every 128 words, moving every sampling
       point by about 33 ps.
     - Costs margin on sampling_phase and margin_1e12
     - Freeze dac_code from the end of centring through training. Amended by
       case 3 of the second review for data mode.
     - Model case with the lock point midway between two codes. Not yet
       run: the model is not built.
   * - 6
     - Short-mode slicer with ref 0.9 V at ss, 1.71 V, -40 C. The ref-side
       PMOS has less gate drive than its threshold and a 1 after a 0 does
       not resolve within a UI.
     - Blocks prbs_short inside the specified range
     - Short-mode ref about 0.5 V and at most 0.55 V. The slicer is
       specified for ref 0.3 to 0.55 V at every corner and at ss, 1.71 V,
       -40 C.
     - The slicer was simulated at that condition with ref 0.3 and 0.55 V
       (block testbench, see the datasheet). The make target with the
       common-mode sweep and the short lane at ss, 1.71 V, -40 C is not yet
       built, since the short lane is not.
   * - 7
     - CI time. Three benches each characterise, and faults rerun rows at
       every corner, so a stream takes 29 to 34 minutes.
     - Costs margin on the 30-minute aim
     - Characterisation at most 2 minutes inside each bench, faults aimed at
       short benches only.
     - Each bench's wall time is taken from the CI run log and recorded in
       the datasheet. In the whole run of a clean clone on 8 cores, .ci/run
       took 16 minutes and the lane's characterisation 103, 98 and 119 s at
       tt, ss_hot and ff_cold. Faults are not yet built, so the finding
       stays open for them.
   * - 8
     - The slow-corner timing table did not close (111 ps against the
       125 ps stretch margin) and left out the DAC dither.
     - Minor (stretch row)
     - Corrected table with a 0.05 UI centring target and no dither.
     - model/budget.py bathtub at ss_hot with the trained point. Not yet
       run: the model is not built.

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
       ends inside and hides it. With one controller per die, bit slip times
       out, or only the receiver remaps and lanes 5 to 15 carry the wrong
       data.
     - Blocks training and repair in a real link
     - Split the controller into a TX top on the core die's word clock and
       an RX top on the chiplet ring's clk_word, joined only by a sideband
       that carries pattern request, acknowledge and the broken-lane number.
     - Logic bench and repair_time through the sideband. Not yet built, and
       listed in signoff/pending.
   * - 2
     - Frequency acquisition can end at the edge of the lock range and accept
       an unlocked ring. A code 48.5 MHz high with a 48 MHz lock range is
       pulled, not locked, and its mean count of 64.7 passes the 64 +/-1
       test. The SPD then sees a beat and centring freezes a slipping code.
     - Blocks training on a good link
     - Search for both ends of the band of codes that count 64, and start
       SPD centring from its midpoint. The ring model includes the pulled
       beat frequency.
     - Logic and model cases with the last code just outside the lock range.
       Not yet built, and listed in signoff/pending.
   * - 3
     - The data-mode tuning loop dithers by a full DAC step. With adjacent
       codes 3 MHz either side of 600 MHz, nearly every SPD sign is equal at
       either code, so after two runs of 64 the code steps, and steps back.
       Each step moves every lane by about 33 ps, taking 0.05 UI to 0.09 UI
       against the 0.08 UI limit.
     - Costs sampling_phase in data mode
     - A dead band wider than one DAC step: two SPD sampling points about
       40 ps apart, and the code moves only when both signs agree. Sampling
       phase is measured in data mode as well as after training.
     - Model case in data mode with the lock point between two codes. Not
       yet built, and listed in signoff/pending. A block testbench of the
       ring schematic through clk_rx at tt moved p0 by 53 to 112 ps against
       the injection over +/-8%, about 0.6 ps a MHz near the centre, so one
       DAC step (2.9 MHz) moves the sampling point by about 2 ps on this
       ring, whose lock range is wider than the plan assumed. The dead band
       is kept in the plan because the ring's gain is not yet known on the
       extracted layout.
   * - 4
     - A constant framing word cannot show a whole-word skew. With 0x00FF
       in every word, a lane sampled one UI away reads 0x00FF at word delays
       0, 1 and 2 alike, so the delay search takes its first value, and
       PRBS7 checks pass on misaligned words.
     - Leaves lanes a word apart in data
     - Send 0x00FF in one word of every eight and zeros in the others, and
       align the lanes on its arrival.
     - Logic bench case with one word of skew that compares data across
       lanes. Not yet built, and listed in signoff/pending.

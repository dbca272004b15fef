Registers and sideband
======================

Each controller has a small synchronous register port: ``reg_we_i``, ``reg_addr_i[3:0]``,
``reg_wdata_i[15:0]`` and ``reg_rdata_o[15:0]``. A write takes effect on the rising edge of the
controller's word clock (``clk_word_i`` on benilo_rx, ``clk_tx_word_i`` on benilo_tx). A read is
combinational from the address, so you can hold the address and sample the data on any edge.
Addresses that are not listed read as zero. Flags are sticky: any event sets its bit, and you clear
it by writing a one to it.

benilo_rx
---------

After reset, benilo_rx trains on its own in the long-route mode. You can restart training at any
time, and a change of ``term_en`` restarts it as well, because the clock amplitude, the injection
strength and the eye all move with the route mode. The override fields are for the lab and are
off after reset.

.. list-table::
   :header-rows: 1
   :widths: 8 12 8 8 8 56

   * - Address
     - Field
     - Bits
     - Access
     - Reset
     - Meaning
   * - 0x0
     - restart
     - 0
     - W
     - 0
     - Writing 1 restarts training from the sideband PRBS command
   * - 0x0
     - term_en
     - 1
     - RW
     - 1
     - Route mode on ``term_en_o``: 1 long (terminated), 0 short
   * - 0x0
     - track_sign
     - 2
     - RW
     - 0
     - Inverts the direction of the data-mode DAC step, for a ring whose phase moves the other way
   * - 0x0
     - track_hold
     - 3
     - RW
     - 0
     - Holds the data-mode tracking loop (the code and the watchdog keep running)
   * - 0x1
     - lane_sel
     - 4:0
     - RW
     - 0
     - Physical lane (0 to 16) shown at 0x8 and 0x9
   * - 0x2
     - dac_value
     - 7:0
     - RW
     - 0
     - DAC code used while dac_override is set
   * - 0x2
     - dac_override
     - 8
     - RW
     - 0
     - Drives ``dac_code_o`` from dac_value
   * - 0x2
     - phase_value
     - 11:9
     - RW
     - 0
     - Phase used while phase_override is set
   * - 0x2
     - phase_override
     - 12
     - RW
     - 0
     - Drives ``phase_sel_o`` from phase_value
   * - 0x3
     - flags
     - 11:0
     - W1C
     - 0
     - Sticky flags, listed below
   * - 0x4
     - state
     - 3:0
     - RO
     - 0
     - Sequencer state, listed below
   * - 0x4
     - trained, locked, tuned
     - 4, 5, 6
     - RO
     - 0
     - Data mode, the last count was 32 +/-1, tuning has finished
   * - 0x4
     - broken_lane, sb_busy
     - 14:10, 15
     - RO
     - 16, 0
     - Lane moved onto the spare (16 for none), sideband request in progress
   * - 0x5
     - dac_code, count
     - 7:0, 15:8
     - RO
     - 128, 0
     - DAC code and the last count of word clocks over four periods of fclk/64
   * - 0x6
     - band_low, band_high
     - 7:0, 15:8
     - RO
     - 0
     - Lowest and highest locked code of the last lock band
   * - 0x7
     - spd_code, phase_sel
     - 6:0, 10:8
     - RO
     - 0
     - SPD deskew code and the common phase
   * - 0x8
     - deskew, broken, slip, delay
     - 6:0, 7, 11:8, 13:12
     - RO
     - 0
     - For the selected lane: deskew code, broken, bit slip and word delay
   * - 0x9
     - errors
     - 15:0
     - RO
     - 0
     - PRBS7 error words of the selected lane in the last verify (saturating)
   * - 0xA
     - train_words
     - 15:0
     - RO
     - 0
     - Word clocks from the start of the last training to data mode (saturating)

.. list-table:: Flags at 0x3
   :header-rows: 1
   :widths: 8 20 72

   * - Bit
     - Flag
     - Set when
   * - 0
     - detect
     - A 64-word window sees fewer than four edges of fclk/64, or a gap of 16 words (clock detect retries)
   * - 1
     - acquire
     - The binary search of the eight DAC bits ends without a locked code
   * - 2
     - range
     - The lock band midpoint lies below code 16 or above 239
   * - 3
     - spd
     - The SPD reference sweep reaches code 127 without both samplers flipping
   * - 4
     - tune
     - The tuning state times out, or a lock probe sees no fclk/64 edge for 63 words
   * - 5
     - sideband
     - A sideband request gets no complete handshake within 255 words
   * - 6
     - eye
     - The eye search state times out
   * - 7
     - align
     - The bit slip state times out
   * - 8
     - repair
     - More than one lane is broken
   * - 9
     - verify
     - The PRBS7 verify sees an error on one of the 16 data lanes
   * - 10
     - lock_lost
     - The data-mode watchdog counts outside 32 +/-1, which restarts training
   * - 11
     - clock_lost
     - The data-mode watchdog sees no fclk/64 edge for 16 words, which restarts training

.. list-table:: Sequencer states at 0x4
   :header-rows: 1
   :widths: 8 92

   * - Value
     - State
   * - 0, 1
     - Start, sideband PRBS command and lane-map reset
   * - 2
     - Clock detect
   * - 3
     - Ring tuning (acquisition, lock band, SPD reference)
   * - 4
     - Eye search
   * - 5, 6
     - Sideband FRAME command, bit slip and word delay
   * - 7, 8
     - Repair decision, sideband REMAP (or PRBS when no lane is broken)
   * - 9
     - PRBS7 verify on the mapped, aligned lanes
   * - 10, 11
     - Sideband DATA command, 16 words for the verify traffic to leave the receive path
   * - 12
     - Data mode
   * - 13
     - Stopped on a flag, until a restart or reset

benilo_tx
---------

benilo_tx sends PRBS7 on all 17 lanes after reset and follows the sideband commands from then on.
Each lane has its own PRBS7 seed so that neighbours never carry the same bits.

.. list-table::
   :header-rows: 1
   :widths: 8 12 8 8 8 56

   * - Address
     - Field
     - Bits
     - Access
     - Reset
     - Meaning
   * - 0x0
     - seg_en
     - 7:0
     - RW
     - 0xFF
     - Driver segments on ``seg_en_o``: all eight for the long route, two (0x03) for the short route
   * - 0x1
     - pattern_value
     - 1:0
     - RW
     - 0
     - Pattern used while pattern_override is set, coded as the sideband command
   * - 0x1
     - pattern_override
     - 8
     - RW
     - 0
     - Ignores the sideband pattern and sends pattern_value
   * - 0x2
     - flags
     - 0
     - W1C
     - 0
     - A REMAP command named a lane above 16 (the map is left without a remap)
   * - 0x3
     - pattern, broken_lane
     - 1:0, 6:2
     - RO
     - 0, 16
     - Pattern from the last command and the lane moved onto the spare
   * - 0x4
     - commands
     - 15:0
     - RO
     - 0
     - Sideband commands taken since reset

Sideband
--------

The sideband is four-phase bundled data between the dies. benilo_rx drives ``sb_req``,
``sb_cmd[1:0]`` and ``sb_lane[4:0]``, benilo_tx answers on ``sb_ack``, and each side takes the
other's handshake line through two flops. benilo_rx changes the bundle only after ``sb_ack`` has
been low for eight word clocks, and raises ``sb_req`` one clock after the bundle, so the bundle is
stable from before ``sb_req`` rises until ``sb_ack`` falls. benilo_tx acts on a command at the next
word boundary and then raises ``sb_ack``.

.. list-table::
   :header-rows: 1
   :widths: 10 10 80

   * - sb_cmd
     - Name
     - Action in benilo_tx
   * - 0
     - PRBS
     - PRBS7 on every lane, lane map reset to no remap
   * - 1
     - FRAME
     - The framing word 0x00FF in one word of every eight and zeros in the others, on every lane
   * - 2
     - REMAP
     - Lanes at and above ``sb_lane`` shift by one onto the spare, PRBS7 on every lane
   * - 3
     - DATA
     - ``tx_data_i`` through the lane map, zeros on the lane left free

Training sends PRBS first, FRAME before bit slip, then REMAP with the broken lane (or PRBS again
when no lane is broken) before the PRBS7 verify, and DATA last. A request that gets no complete
handshake within 255 word clocks sets the sideband flag and stops training, so a restart is needed
once benilo_tx leaves reset.

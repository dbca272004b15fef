Design failures
===============

Each note gives a version that did not work, its cause and its fix, grouped by block. The
figures are from ngspice on the schematic at the corner named.

Transmitter (tx_mux, tx_driver)
-------------------------------

Shared poly resistor per segment
  The first segment put one res_generic_po after the joined PMOS and NMOS drains. The NMOS carried half of the 400 ohm and saturated early, so the segment pull-down rose from 367 to 459 ohm (25%) between 0.05 and 0.85 V across it. Each device now has its own poly, and the NMOS leg gives the poly 520 of its 800 ohm, which holds the pull-down within 8% over 0.05 to 0.9 V.

Slow pre-driver for the pad edge
  A single output stage per segment with slow NAND/NOR pre-drivers gave 80 to 150 ps pad edges, but the duty-cycle distortion moved from 35 ps at tt to 83 ps at ss_hot and -9 ps at ff_cold. The pull-up only conducts once pg is well below mid-rail, so a slow pg edge turns that offset into delay, and the offset follows the PMOS threshold. Each segment is now two half legs with fast pre-drivers, and the pad edge is set by the lag between the legs (spread 25 ps between ss_hot and ff_cold).

Crowbar setting the falling edge
  With a weak NAND pull-up the pull-up turned off slowly while the pull-down came on, and the falling edge looked right only because both were fighting. Into a line terminated to ground the falling edge is the pull-up turning off, not the pull-down turning on. The NAND pull-up is now sized to match the NMOS stack, and the pull-down turns on after it.

Two-inverter stagger
  Leg b was first driven from a delayed copy of the leg-a buffer output through two more inverters. The lag came out at 115 ps, longer than each leg's own edge, and the pad showed a shelf at mid-level where the crossing is taken. Leg b now has its own half-strength buffer driven from the same input stage, which lags by about 60 ps and gives a smooth edge.

Short route with two equal segments
  With eight equal segments of 400 ohm, the two that drive the short route made a 200 ohm source. The unterminated route then rang and held each neighbour's crosstalk for a long time, 139 to 203 mV a neighbour at the far end, and with ref at 0.55 V the model's crosstalk took 0.32 UI of the eye at ss_hot (0.50 UI left of 0.82 alone). The training on the model of the short route at ss_hot found an error-free window of at most 10 deskew codes on 11 lanes and none on 5 more, so it called more than one lane broken and stopped on its repair flag, and the lane had no codes to run on. Segments 0 and 1 are now two units each and the other six two thirds of a unit, so all eight still make 50 ohm (52.8 and 51.1 ohm at tt) and the short-mode pair makes about 100 ohm (114 and 107 ohm into 50 ohm at tt). At ss_hot the crosstalk then takes 0.17 UI, and every lane trains with a window of 29 to 34 codes. The long route's levels and crosstalk moved by less than 2 mV.

Clocked-inverter mux
  The first 2:1 mux used two clocked inverters with the clock devices next to the output. The clock-to-out delay moved by 10 ps with the bit sent two UI earlier, from charge left on the inner stack nodes. The mux is now a pair of transmission gates driven by static inverters from each latch, with no data-dependent delay left in the simulation.

Late pull-down on the short route
  On the unterminated short route the pad falls only through the NMOS, and the NOR pull-up (1.0 um stack) turned it on about 250 ps after the pull-up turned off. The eye at the 0.5 V reference was 0.57 UI wide at tt. The NOR pull-up is now 2.0 um (0.64 UI at tt, 0.50 UI at ss_hot) and the input stage was re-trimmed for long-route duty cycle.

Short-route pad past the 1.8 V devices' limit (three attempts)
   The unterminated short route's receiver pad reaches 2.118 V of stress at tt and 2.281 V at
   ff_cold (the higher of its peak and vdd less its trough) against the 1.95 V of the kit's 1.8 V
   FETs. With both neighbours held low the pad stays within 1.807 and -0.009 V at tt, so the
   excursion is their crosstalk (a coupling of 0.41 each) onto a victim held only by its own
   two segments, and series termination has nothing to mend. On a deck of the three transmitters,
   the short route and the pads at tt (60 bits, schematic): all eight segments in short mode gave
   2.166 V, since the neighbours' edges sped up as much as the victim's hold improved; two segments
   with 60 fF on every output gate 2.032 V, with the eye at the slicer input down from 0.859 to
   0.797 UI; both together 1.970 V at tt and 2.138 V at ff_cold, at almost twice the energy. Slower
   turn-on alone, 150 fF of gate load and a longer delay between each segment's halves also missed
   (2.113, 1.964 and 2.002 V) and cost eye or energy. No circuit change was kept. A hold at the
   receiver, a smaller short-mode swing or less coupling in the package route would be needed, and
   the rows short_pad_stress and long_pad_stress stand open.

Receiver blocks
---------------

Slicer input pair at 0.2 um length
   The first slicer used 8/0.2 um input devices for matching. At ss, 1.71 V, -40 C with ref at 0.55 V it never resolved a 10 mV input within the half period, because the kit's pfet threshold rises with length (0.92 V at 0.15 um, 1.03 V at 0.2 um at that corner) and left about 0.1 V of overdrive. The input pair and the tail were moved to 0.15 um, which brought resolution there to about 390 ps.

Slicer ref without local decoupling
   With 16 um input devices each slicer kicked about 11 fC into in and ref at every clock edge. Fed from a 1 kohm source, ref jumped by up to 86 mV during the decision while the low-impedance in did not, so the slicer read wrong by more than 30 mV. The input devices were halved to 8 um (kick about 5.5 fC) and each slicer got a 0.5 pF MIM capacitor on ref, which holds ref within 3 mV and leaves about 1 mV of offset behind rx_pad.

NOR latch straight on the StrongARM outputs
   sn and sp rise together to about 0.7 V before they split, so both NOR pull-downs conducted at once and the set output came about 180 ps after the decision (tt). Inverters with a 0.84 V trip point now sit between the StrongARM and a NAND latch, so only the winning side reaches the latch.

Wide cross-coupled pfets in the slicer
   Widening the cross-coupled pfets from 4 to 8 um, and tying the pfet bodies to their sources, both slowed resolution at ss, 1.71 V, -40 C (from about 450 ps to 510 to 550 ps), because the extra capacitance on xn and xp outweighed the extra drive. The pfets were reduced to 3 um and keep their bodies on vdd.

clk_rx duty cycle from the slower PMOS mirror path
   The first clk_rx copied each branch current to its output once through an NMOS mirror and once through an NMOS-to-PMOS mirror. The second path is slower, so outp rose up to 89 ps after outn fell and the duty cycle was 44.7% at ss_hot, 0.9 V common mode and +/-0.4 V. A weak cross-coupled inverter pair between the two buffer chains, minimum-length mirrors and a PMOS output copy trimmed to 0.9:1 bring it to 49.0 to 51.1% at every corner and both common modes.

clk_rx tail source in triode
   The first bias device (2/0.5 um at 22 uA) needed 1.35 V of gate drive, so its 4x tail copy wanted about 0.55 V of drain-source voltage and had only 0.49 V at a 0.37 V common mode. The bias and tail devices were widened 2x, which brings the tail's saturation voltage down to 0.25 V. At a 0.9 V common mode the tail still runs out of headroom (0.11 V), which only lowers its current to about 48 uA.

Termination switch drawn as single fingers
   The 160 um termination switch as 32 separate single-finger devices loaded the pad with about 127 fF of drain capacitance when the termination is off, which the short route sees. Drawing it as one device of 32 fingers with shared drains cuts this to about 95 fF at the same 4.9 ohm.

ESD diode to vdd stops the simulator
   With the pd2nw_05v5 clamp tied straight to vdd, every transient with an unterminated pad swinging above about 1 V stopped on "timestep too small" (clk_rx at a 0.9 V common mode behind two pads, at all three corners). The kit model gives the diode a series resistance of 600 picoohm um2 over its area, about 3e11 S for 196 um2, and splitting the diode into 2, 4 or 8 parts did not help. A 2 ohm wire estimate between the clamp's n-well and the vdd rail keeps that conductance off the supply source's branch, and every such run now completes. A solver residual of about 12 uA at 0.5 V (30 uA at 1.2 V) still appears at the pad in DC and transient, which moves an unterminated pad by 3 to 7 mV behind 250 ohm.

ESD diodes cost the lane twelve Newton iterations a time point
   The 2 ohm strap kept runs alive, but the picoohm series resistance of the plain pw2nd and pd2nw models stayed inside each diode as a node tied by about 3e11 S. A 2 ns run of the whole lane needed 4,159 Newton iterations for 271 time points; the same run with the route's far ends on 50 ohm in place of the pads needed two a time point. The clamps are now the kit's ESD diode cells (pw2nd_05v5_esd, pd2nw_05v5_esd), which hold a 1.1 ohm series resistor and a junction with no inner resistance, at the same drawn junction area (the cell multiplies the given area by 1.54). The same 2 ns run needed 552 iterations for 154 time points, and the strap is gone.

Receive pad clamp stopped the simulator in forward bias
   At ss_hot the whole lane stopped on "timestep too small" at 50.2 ns on the inner node of the victim pad's clamp to vss whenever the deskew code was 38, 77 or 83, under KLU, KLU with a 10 ps step and Sparse alike. The pad fell to exactly -0.100 V there, and a single clamp ramped through 50 ohm stopped at the same voltage at every corner. The kit cell's sidewall junction (php 0.2 V with the default fc of 0.5) changes its depletion-charge formula at 0.1 V of forward bias, and ngspice cannot step across it. The undershoot and the disabled high-injection term were not the cause. The sidewall's 1.3 fF is now folded into the area (area 56.1, perim 0), which keeps the clamp capacitance, and the same holds for the TX pad's clamp. The three lanes at ss_hot ran through on the first KLU attempt, with the pad down to -0.189 V.

Ring and ring DAC
-----------------

Long pfet starvers
   The first ring used pfet starvers of w=1, l=0.5. In this kit the pfet threshold
   rises to about 1.0 V at l=0.5 (about 0.65 V at l=0.15), so 100 uA needed 1.54 V
   of source-gate voltage and the ring barely ran at tt. Every pfet in the ring is now
   l=0.15, with a starving unit of w=2.

Ring too slow at ss_hot, code 255
   With main switches of 2/1 um, f(255) at ss_hot was 685 MHz, only 3.8% above the
   660 MHz limit with nothing left for the drawn ring. The switch resistance, not the
   starving current, set the delay at the top codes. The switches were widened and the
   DAC full scale trimmed so that f(255) at ff_cold stays under 1.33 GHz.

Unlimited injection devices
   A plain nfet (w=0.42, l=0.3) pulling each stage-0 tap to ground gave a lock range of
   -9/+10.5% at ss_hot but -16.5/+24% at ff_cold, because its strength followed process
   and temperature while the ring current at 600 MHz did not. The injection switch now
   sits on a starver of the ring's own nfet bias, so the lock range follows the ring.

Common-mode latch-up of the even ring
   Four pseudo-differential stages of inverters form one loop of eight inversions,
   which has a stable static state with both outputs of every stage equal. With a
   latch of a quarter of the main current per half, the ring rested there at every
   corner when started from that state, and fell into it when the injected clock was
   12% below its free-running frequency, just outside the lock range. Both halves of a stage now share one tail (7 units), each
   half has its own latch starver (6 units), and two latch starvers outpull the tail,
   so that state cannot hold. With latch starvers of 3 units the ring still stuck at
   ss_hot, code 0, and with 4 units it escaped at every corner.

Lock range lost to the stronger latch
   The stronger latch and the wider tail cut the lock range with 3 injection units to
   -8/+8% at ss_hot (pulse injection), below the +/-8% target with no margin. The
   injection starver was raised to 6 units.

Supply value lost in the bench's code loop
   The code sources were first set with `alter vc0 dc = vs`, where `vs` was a vector
   made in the operating-point plot. The next analysis made a new plot, `vs` was no
   longer found and every code ran as code 0. The supply is now held in a shell
   variable, and the bench's results live in the constants plot.

Phase wander read as lost lock
   Through clk_rx with a sine source and a 20 ps time step, the phase of p0 against
   injp wandered by 2 to 4 ps over 170 cycles near the lock edge, and a bisection read
   this as slipping. With a 5 ps step the phase is constant to 0.1 ps. The lock runs
   through clk_rx now use a 10 ps step and call a run locked when the phase moves
   less than 2 ps over the last 40 cycles.

Phase mux lighter than the tap estimate
   The ring was first sized with 10 fF on every tap. The phase mux presents one small
   inverter per tap, and with it as the load f(255) at ff_cold rose to 1466 MHz, above
   the 1.33 GHz limit. The ring's pfet diode went from 4 to 6 units, so the tails carry
   7/6 of the DAC current instead of 7/4, which gives 737 MHz at ss_hot and 1149 MHz
   at ff_cold.

Bench too slow with the phase mux
   With the phase mux as the load the bench took 179 s at ss_hot. Every code's
   transient starts with an operating point, and with the .ic on two taps ngspice spent
   about 1,200 iterations in gmin stepping on it. With gmin stepping off, source stepping
   converges in about 250, and the second pass now starts from an interpolated estimate
   of the 540 MHz code instead of the whole 32-code bracket, which gives 93 s.

Code steps inside one transient
   Stepping the code with stop, alter and resume inside one transient, to save the
   operating points, read 676 MHz for code 80 at ff_cold where a fresh run gives
   602 MHz. Switching a bit on moves its sinks' drains from 0 V, which kicks the DAC
   reference gate (about 12 pF of sink gates) up by 20 mV, and the frequency comes back
   with a time constant of about 20 ns (696 MHz just after the step from code 0 to 80).
   Every code keeps its own run from an operating point.

Ring layout
-----------

Tap tracks the length of the block
   The first layout (layout/ilo_ring.tcl) ran all eight tap tracks across the whole block,
   36 um of metal2 at 0.46 um pitch with a vss track beside p0 and p7. Magic extracted 14.0 to
   14.2 fF on every tap against the schematic's 2 fF estimate, and on the schematic f(255) at
   ss, 1.71 V, -40 C falls by about 23 MHz for each fF added to every tap (665.0, 641.7 and
   620.1 MHz at 2, 3 and 4 fF). The stages now sit in the order 0 1 3 2, so that no tap spans
   more than two slices, every tap track is drawn as long as the longest (about 20 um) and the
   pitch is 0.75 um: 9.9 to 10.3 fF a tap.

Ring too slow on its extraction at ss, 1.71 V, -40 C
   With about 10 fF of wire a tap and the 6-unit diode XMPD, ring_top gave no figure at
   ss, 1.71 V, -40 C (fewer than 13 periods in 20 ns, so below 650 MHz), with a 5-unit diode
   likewise, and 659.0 MHz with a 4-unit one. The diode is now 3 units, so every tail carries
   twice its former share of the DAC current: 738.7 MHz at -40 C and 719.1 MHz at 105 C on the
   extraction. The gain is well below proportional, since the pfet tails lose headroom at
   1.71 V.

Ring's configuration held undrawn cells
   signoff/ilo_ring.toml listed ring_dac, phase_mux and spd_dummy beside the ring, so the
   spec check failed ring_fmax_drawn with "has no layout yet" although the ring itself was
   drawn and met the row. The configuration now lists the ring alone, and ring_top includes the
   DAC, the mux and the tap loads from their schematics as its fixture; signoff notes their 90
   kit devices as in no layout.

GDS top cell named after its folder
   Magic renames a cell after the path given to save, so the first GDS held a top cell named
   build/layout/ilo_ring, and a try with cellname filepath wrote the .mag into the project
   root instead. The script now writes the GDS before the save.

Deskew and phase mux
--------------------

Deskew netlist too large to sweep
   The first deskew had 32 loaded stages per path and units built from an nfet switch to ground in
   series with an nfet and a pfet capacitor, each with its own local driver: about 1,300 kit
   transistors. ngspice spent about 40 s expanding the kit subcircuits and about 50 s on each
   transient, so a 128-code sweep could not run. The units were rebuilt as single nfet capacitors
   whose channel is driven by a shared code line, on 16 stages per path (254 transistor instances).

Switched unit loaded its node even when off
   With the switch between the capacitor's channel and ground, the channel floated when the bit was
   clear and still coupled the node through its junctions: the off capacitance was about 60% of the
   on capacitance, which raised the delay at code 0 and the energy without adding range. Tying the
   channel to the code line (low for on, high for off, so the channel cannot invert) brought the off
   capacitance down to about a third of the on value.

Bit 0 step larger than the others
   With bit 0 as one capacitor on one node, its step depended on whether that node rose or fell with
   the measured edge: steps alternated between 12.9 and 10.2 ps at tt. Each unit is now two half
   capacitors on the two nodes of a pair, one rising and one falling, so every unit loads both edge
   directions alike.

Soft code lines made the major carries uneven
   A code line driven by a 1 um inverter moved with the channel charge of its units, so a unit of a
   lightly loaded line weighed less than a unit of bit 6. At ss_hot the steps at codes 16, 32 and 64
   came out 10 to 18% above the others. Every line driver is now at least 8 um (16 um for bit 6),
   which holds those steps within 4% of the rest.

End pairs lighter than the inner pairs
   The first pair was driven by a sharp input edge and the last pair fed a lightly loaded output
   stage, so at high codes a unit on either end pair added about 6% less delay than one inside. With
   bit 2 on both end pairs the step at code 124 fell to 8.04 ps at ff_cold, against the 8 ps limit.
   A guard stage with a fixed load near that of a high code now sits before the first pair and after
   the last, and the smallest step at ff_cold is 8.75 ps.

Phase mux duty cycle
   The first transmission-gate tree with 2:1 buffers passed falling tap edges about 80 ps faster than
   rising ones, so clk came out with a 45% duty cycle. The tap inverters are now 3:1 and the middle
   buffer stage 3:1, which brings the difference down to about 30 ps at tt.

Deskew bench stalled in gmin stepping at ff_cold
   With the code applied as DC levels, every run after a bit was set needed gmin stepping for its
   operating point at ff_cold, about 1.7 s of 3 s a run, so the cold corner took half again as long
   as tt. The code pins are now PWL sources that step to the code 20 ps into each run, so every
   operating point has all bits clear, and node guesses start the solver near the answer.

Node guesses broke the bench on other cells
   The guesses were first written with {vdd} as the value. ngspice drops a guess on a node that does
   not exist, but with an expression as the value it then reports a syntax error and voids the run,
   which the stand-in cells of the bench's own test showed. The guesses are now plain numbers.

First edge after the operating point is not steady state
   To save half a period a run, outb was first timed on the first rising edge of inb after the
   operating point. At ss_hot and code 127 that edge came out 15 ps later than in steady state (the
   fourth edge), while an edge that follows one falling edge was within 0.8 ps of it, so the outb
   steps at high codes read up to 0.5 ps long. All taps now start high, so both inputs fall once
   before the edges that are timed.

Package routes
--------------

Short route at 50 ohm could not reach its crosstalk
   With a 50 ohm lossless impedance (er_eff 4), the 5 mm route stayed at -30.2 dB far-end crosstalk at 600 MHz even with kc = 0.49, and kc cannot reach 0.5 without a negative ground capacitance on the victim. Over 5 mm the route is nearly lumped, so the target needs about 0.36 pF of coupling capacitance to each neighbour, more than half the self capacitance of a 50 ohm line. The short route was moved to 35 ohm (0.19 pF/mm) with kc = 0.41 and kl = 0.10, which gives -29.51 dB.

Equal capacitive and inductive coupling gave too little crosstalk
   A first long route with kl = kc (homogeneous, stripline-like) gave only -24.9 dB at kc = 0.3, and reaching -19.5 dB would have needed kc above 0.5. The loss target makes the line resistive at 600 MHz (R about 4 ohm/mm against an external reactance of 1.3 ohm/mm), where inductive coupling cancels part of the capacitive far-end coupling. kl was set to a quarter of kc, and kc = 0.368 gives -19.50 dB.

Capacitive coupling four times the inductive
   Both first ladders coupled with kl = kc/4 (short route kc 0.411 and kl 0.103, long route
   0.368 and 0.092), the short route's to meet its -30 dB as a far-end figure and the long
   route's to reach -19.5 dB with kc below 0.5. No microstrip or stripline has capacitive
   coupling above its inductive coupling, so every lane figure rested on an unphysical channel.
   With kl at or above kc on the external inductance, a 5 mm line reaches at most -31.1 dB at its
   far end (kc = kl = 0.49), so the short route's row now takes the worse of its near-end and
   far-end figures, and its kc of 0.274 is fitted to -29.5 dB at the near end. On the long
   route at er_eff 4, kc = kl = 0.45 gave -19.98 dB at 6.52 dB of loss, and trimming the skin
   onset for 6.25 dB took the far end to about -20.1 dB, because the line then has less internal
   inductance; with kl = 1.1 kc the fit needed kc 0.49 and still stopped at -20.0 dB. Coupling
   mostly through the inductance (kc 0.05 to 0.1, kl 0.7) gave at most -25 dB, since the
   uncoupled internal inductance of the skin cells dilutes kl to about a third at 600 MHz. The
   long route was moved to er_eff 6, where kc = 0.445 and kl = 1.1 kc give -19.50 dB with the
   onset at 34.5 MHz for 6.25 dB.

Route rows errored in the whole sign-off run
   As deck benches, route_long and route_short ran at each corner, and the whole sign-off run
   stopped the four route rows with an error because the decks never use the corner's supply.
   The route is a passive RLGC model with no supply, process or temperature in it, so the route
   benches are now commands (benches/route.py runs the same deck) that say no corner bears
   on them.

Parameter expressions with pi
   The first netlists used pi inside parameter expressions for the skin-cell inductances and the dielectric resistance, and ngspice stopped with "Undefined parameter [pi]" and a fatal Formula() error. ngspice's numparam has no pi constant. A twopi parameter is now defined in each section subcircuit.

Duplicate element name in the clock pair
   The generated coupling capacitor of the clock pair was named Ccp, the same as the ground capacitor of the clock true line. It was caught before simulation and renamed Cpair (with Kpair for the mutual inductance).

Neighbour capacitance in the design calculation
   The numpy transmission-line calculation used to pick the per-unit-length values gave the neighbours a self capacitance of C11 - Cm instead of C11. It agreed with the ladder at 600 MHz within 0.01 dB but predicted a 45 dB notch at 3 GHz that the ladder did not show, because the mismatched lines had different velocities. The calculation was corrected, and the ngspice ladder, which was right, stays the reference for every figure.

Lane bench
----------

Failed measures kept the previous run's value
   In ngspice a meas that fails leaves its vector as it was and the run still exits 0. The
   characterisation's slicer and SPD bisections set each vector once and then looped tran and
   meas, so a run that stopped short (a time step too small, seen at ff_cold) would have moved the
   slicer's decision instant or the SPD instants with no message, and the ring deck's comment that
   a stale edge is never used was untrue. Every measure in a control block now starts from a value
   that it cannot give (-1 s for a time, -100 for a level) and ends its deck with quit 1 when it
   keeps it, and the Python runners stop a bench on any line of ngspice's output that reports a
   failed measure ("failed!" and "Error: measure" in their forms). A run that stopped short is
   tried again under the next solver first. Windows of avg, integ, max and min that reach past the
   end of a run are cut short by ngspice without a report, so they are not caught this way.

Stand-in slicer that never sampled
   The first behavioural slicer tracked its input through a switch controlled by vss minus clk,
   which is never positive, so both slicers held 0 and the lane read 73 errors in 155 bits at
   the best alignment. The stand-in now tracks on an inverted copy of clk, and the lane closed on
   stand-ins for every block with no error in 155 bits at tt.

Ring search compared eight periods with one
   The DAC search measured the time of ten ring periods and kept a code when that time exceeded
   one period of 600 MHz, which every code does, so the search ran to code 255. The measure now
   spans eight periods and is compared with eight periods of 600 MHz.

Ring search window too short for slow codes
   A 24 ns window held the 18 rising edges that the measure needed only above 750 MHz, so every
   code below 128 failed its measure and the search stopped. The window is 36 ns and the measure
   starts at the fifth edge.

Deskew delay longer than a clock period
   The deskew delay from the lane clock to the slicer clock is 1.7 ns at code 0 and 3.2 ns at
   code 127 (tt), more than one 1.67 ns period, so matching the third input edge with the third
   output edge read a delay one period short, and a window of 4 ns lost the edge at code 96. The
   characterisation now sends one falling and one rising edge, times the rising one, and runs
   8 ns.

Setup time of the kit's transistors
   ngspice spends about 32 ms expanding each kit transistor before a run starts (1,000
   transistors took 32 s with a 0.2 ns transient), so five characterisation runs of the whole
   lane cost more than the lane. The ring search and the deskew delays now run as loops inside
   one ngspice session each, the clock path and the pulse response share one run, and idle
   neighbours in that run are 50 ohm to ground in place of their quiet drivers.

KLU stopped at the fast corner
   The characterisation run of the clock path and pulse response stopped at ff_cold on a time
   step too small at 13.3 ns under KLU, while Sparse 1.3 ran the same deck through. With the
   kit's ESD diode cells in rx_pad both solvers need about 3.6 Newton iterations a time point,
   and KLU runs a 2 ns piece of the lane in 7.7 s of transient against 17.5 s. The pulse run at
   ff_cold still stopped under KLU, at 6.67 ns on the branch of the bench's slicer clock source,
   with the same result for a gmin of 1e-10; the same deck with a largest time step of 10 ps
   instead of 20 ps ran through under KLU, as did trapezoidal integration. Sparse 1.3 stopped
   at the same point, and so did KLU with itl4=40, abstol=1e-11 or rshunt=1e12, which points at
   a step in a device model rather than a tolerance; the odd slicer's NAND latch was switching
   there. The whole lane at ss_hot stopped under KLU the same way at 156 ns of 157, on the inner
   node of the victim pad's ESD diode to vss. The bench now tries
   KLU, then KLU with the 10 ps step, then Sparse 1.3, keeps the log of each attempt that gave up
   and says so on its standard error. The ladder is no guarantee: the older ss_hot lane deck with
   a 10 ps step stopped under KLU at 50 ns, on the victim's pad, whether the pad's clamps were the
   ESD cells or plain diodes with no series resistance. The cause was later found in the
   clamp's sidewall junction (see the receive pad clamp above). The shorter lane of 24 settling bits ran through at every corner on the first attempt.

Characterisation took five minutes a corner
   The ring search measured ten codes of 36 ns each, and one 48 ns run held the victim and the
   clock pair with three transmitters, the whole clock path, the deskew and both slicers, for the
   pulse response and the clock latency together: 1.5 and 3 minutes at tt, against an aim of two
   minutes for the whole characterisation. The pulse response was also averaged with an isolated
   zero after ten ones, whose level was still rising on the skin cells' slow tail, which pulled
   the pulse response 15 mV negative ten bits on. Now the ring search is a secant search of four
   or five 18 ns runs, the deskew delay is measured at codes 0, 64 and 127, the pulse response
   comes from one isolated one after zeros held since the operating point (victim transmitter,
   route, pads and bench-clocked slicers only), and the clock latency from the clock pair
   through the clock path to the phase mux in 17 ns, with the deskew input as a load and its
   delay taken from the deskew run. On an otherwise idle machine at tt these take 15, 13, 13 and
   37 s.

Transmitter latch held a one at the operating point
   At ff_cold the first pulse response gave a superposed eye of 0.05 UI and a reference of
   234 mV. The bench starts with the TX clock low, so the odd latch of tx_mux is closed at the
   operating point, and the solver left it holding a one with zeros on its input: the victim
   sat high in DC, dropped at the first clock edge, and the route's skin-effect tail was still
   fading 16 bits later, under the isolated one. A .nodeset did not move the solution; an .ic on
   each latch's inner node, which holds only during the operating point, sets both latches to
   the first bits, and the pulse at ff_cold now settles from a flat baseline (superposed eye
   0.70 UI, reference 365 mV).

Sampling phase detector (spd)
-----------------------------

A plain delay could not hold the dead band
   The late sampler's clock first passed a single delay element. From ff_cold to ss_hot a poly RC into a gate load spread by a factor of 1.62 and a gate-loaded node read by a skewed inverter by 1.44 (32.8, 38.1 and 47.1 ps), because poly sheet resistance, its temperature coefficient and the MIM all move with the transistors. The early clock now passes a poly and MIM RC whose delay spreads about twice as much in proportion, and the difference stays at 40.7, 40.5 and 40.0 ps at tt, ss_hot and ff_cold.

Tail clock did not reset at ss_hot
   The tail clock was pulled up only by a weak skewed inverter into its gate load and never returned high within the low half of the period at ss_hot, so the decision came about 600 ps late and changed within the period. A pfet gated by clk on each tail clock now resets the sampler while clk is low.

Tuned on an ideal clock edge
   Timing the tail clocks from an ideal source missed the ss_hot dead band by 8 ps (38 predicted against 30 measured). The cell is now tuned on its bench with the clock through a deskew, as in the lane.

No decision at ss, 1.71 V, -40 C
   The first samplers (input pair 0.84 um, tail 1.68 um, reference at a third of vdd) did not decide at all at the slow cold crossing: with three pfets stacked from vdd, the ref side lifted sp to only 0.53 V within the tail pulse, below the 0.84 V trip of the inverters behind it, and the NAND latches held their power-up state. The tails are now 6 um, the pairs 1.5 um and those inverters 0.5 um, and sp reaches 1.24 V there. Wider latch pfets (2 um) were tried and only loaded sn and sp.

SPD inputs slowed the ring
   With the 1.5 um input pairs straight on the ring tap and the same pair in spd_dummy on every other tap, each tap carried about 4 fF more, and the ring's f(255) fell from 700.5 to 610.4 MHz at ss, 1.71 V, -40 C and from 737.1 to 670.7 MHz at ss_hot (ring and ring_top benches). The tap now drives one minimum inverter, whose buffered copy the samplers take, and spd_dummy carries the same inverter pair.

Dead band at the crossed passives
   The dead band rests on a poly and MIM RC in the early clock path that tracks the transistor delay of the late path. With the passives crossed against the transistors that tracking works the wrong way, and the band is 57.2 ps with ss transistors and low res/cap and 28.7 ps with ff transistors and high res/cap. Resizing did not help; a moved RC driving a gate load was tried and made the delay depend more on process. The dead band is now made of matched transistor stages alone (below).


Sampler against a fixed reference took a falling tap late
   With each sampler comparing the buffered tap against a third of vdd, only the reference side's
   pfet drove the decision while the tap was high, so a falling tap up to about 100 ps after the
   clock still flipped it: the edge skew (early instant on a falling tap against a rising one) was
   -15.6 ps at tt, -22.6 ps at ss_hot and 103 ps at ss, 1.71 V, -40 C. The samplers now compare
   the buffered tap against its own complement (tp against tn), and the reference divider and its
   0.3 pF are gone.

Complementary tap from a slow buffer
   Taking tp and tn off a two-stage buffer gave edges of 200 to 300 ps, and the edge skew moved
   from +36 ps at ss_hot to -28 ps at ss, 1.71 V, -40 C. A four-stage buffer whose second stage
   puts one minimum nfet and one narrow pfet in each edge's path keeps the spread near 5 ps.
   Timing the buffer's output at a threshold did not predict the skew, since the sampler's own
   regeneration dominates, so the sizes were set on a short copy of the spd bench's bisection.

Dead band of matched stages came out negative
   A three-nfet stack and a narrow pfet stage in the early path against two more plain inverters
   in the late path gave -14 to -56 ps. The late path now has six plain inverters, and the stack
   and pfet widths were fitted over six process and temperature conditions, so the stack's slowing
   at slow, hot corners and the pfet's at cold ones follow the plain chain. The dead band is 38.8
   to 45.6 ps at the three corners, 39.1 to 45.6 ps at the four crossed corners, and 38.6 to 48.1
   ps on a falling tap (spd bench, schematic).
SPD split lost at ff_cold with the finer step
   On the refitted long route at the 5 ps largest step, both SPD samplers read the tap alike in
   all 65 compared periods at ff_cold on the trained codes (DAC 50, SPD deskew 30), where the
   CI run of commit f2b4cf1 at 20 ps had them apart in every period. The 20 ps step put the SPD
   clock about 15 ps late of the 5 ps run at tt (doc/convergence_tt.md), which at ff_cold had
   happened to carry the tap's crossing into the dead band, while the model's instants still come
   from a 60 ps tap step that the ring's own edges do not follow (design-review finding 51). The
   split was never sound at that corner, so the row stays open at every corner until the SPD is
   characterised on its own ring tap.

SPD reference set next to code 0
   At ss_hot the SPD reference met its first tap crossing a few codes above code 0 and set SPD
   deskew 7 on the long route and 2 on the short one, which leaves tracking almost no room below
   it, while the crossing half a period later lay well inside the range. The reference now passes
   a crossing whose middle lies within 8 codes of code 0 and sweeps on to the next one, of the
   other polarity; at ff_cold's 8 ps step that crossing lies at most 112 codes up. In lane runs
   apart at ss_hot the trained codes became 67 and 66 with spd_split 1.00 on both routes, and the
   logic case spd_margin moves the crossing to about code 3 and fails on the reference without the
   margin (it set code 3).

Logic
-----

State timer carried into the next state
   The sequencer's timer kept its old value for the first clock of a new state, so the verify checked errors before the checkers had mapped words, and every repair ended in the verify flag. The timer is now cleared on every transition.

Tuned reported through a restart
   On a restart ring_tune still reported tuned for one clock, and the eye search ran while acquisition moved the DAC code from 138 to 175. Tuned now drops with the start.

Verify pattern in the first data words
   The first words of data mode still carried the verify PRBS (one word in 200 wrong). A flush of 16 words now separates the verify from data mode.

Closed region narrower than the coarse step
   On a short route whose eye was closed for less than 47 ps (four codes), the coarse deskew sweep stepped over the closed region, found no failing code, called good lanes broken and set the repair flag. A lane that never fails in the coarse sweep now gets a second sweep two codes on.

Sampling errors after a phase change
   With an earlier model, code 0 failed right after the phase change and gave false left edges and sampling errors of 0.33 UI. The eye search now waits one settle dwell after the phase change, and every dwell drops its first four words.

Testbench build of four minutes
   Verilator inlined the bench's tasks into one coroutine of 12 MB and took four minutes to build. Checkers now run as background processes with single call sites, and the build takes about 1.5 minutes.

Real-number model
-----------------

Model too slow
   The first model moved every lane through events and handshakes and ran at 2 us of simulated time a second, because Verilator spent its time checking triggers. Ring edges are now time-stamped and the slicers decide in batches at the word clock, at 13 to 58 us a second.

Clock edges swallowed by a long delay
   In Verilator a nonblocking delayed assignment keeps only the last pending edge, so a deskew longer than half a period removed clock edges. A queued transport delay (delay_line) carries every edge.

Fifteen or seventeen bits in a word
   Deciding every instant up to the present at each word clock gave 15 or 17 bits whenever an instant fell within jitter of the word clock edge, and lane 8 read 24 to 93 errors in 880 bits at deskew code 0. Each word now takes exactly 16 half periods with a fixed lag.

Model builds of 90 seconds
   Verilator copied the parameter reader and the eye scan into every call site, giving C++ files of 1 MB. Both moved into classes and the step tables into fixed arrays, and a build takes 31 to 46 s.

Characterisation
----------------

Ring table too slow
   One ring code took 61 s, because the SPD deskew (254 devices) hung on clk_rx and the largest time step was 10 ps. With the deskew input as its capacitance and a 25 ps step the same code takes 11 s.

Clock-path latency still drifting
   clk_rx's output latency still moved about 2 ps a period at 13 ns, because the clock pair started with cp low and cn high and that differential offset decays along the route's skin tail. Both lines now start low, cn misses its first one, and the latency settles within a 24 ns run.

Injection load taken as 20 fF
   A 20 fF stand-in for the ring's injection gate made clk_rx's output 32 ps late. The gate is about 3 fF, and the real ring now loads clk_rx.

DAC settling fitted to the kick
   A single exponential from the code step fitted the 3 ns kick (1043 MHz at tt) instead of the 20 ns tail. The fit now starts 10 ns after the step, and the frequency before it is taken from whole periods only.

Lock judged too strictly at ff_cold
   A 3 ps spread limit and a 0.1% period check called codes 96 and 104 unlocked at ff_cold, whose edges wander by 4 ps on a 25 ps time step, and left an unlocked code inside the locked ones. The limits are now 8 ps of spread, 3 ps of drift and a 2% period check.

SPD bracket too narrow
   The bisection of the SPD's sampling instant searched 200 ps after its clock, but the samplers take the tap 200 to 350 ps after it. The window is now 600 ps, and each sampler's output polarity is learnt from a step well before the clock.

Lane clock placed 96 ps early by the model
   On the first training at tt the transistor lane decided 0.086 UI after its eye centre while the model put lane 8 0.029 UI before it. The lane clock's latency had been taken as clk_rx's output latency on the real clock path plus the ring's offset from a lock sweep driven from the bench into clk_rx, and that sweep put p0 50 ps early against clk_rx's output and tap 3 52 ps early against tap 0 (634 ps on the real path against 582 ps). A run of the real clock path at the trained codes found both. The clock-path run now locks the ring at the code nearest 600 MHz with the phase mux and the tap loads in place, and gives the absolute latency, the tap spacing and the mux delay; the bench-driven sweep gives only the lock range and the phase's slope.

Ring run cut short at ss, 1.71 V, -40 C
  Each ring session runs its codes from the top down, 48 codes apart, and sets each run from the period of the code before it with a ratio of 1.5. At ss, 1.71 V, -40 C code 0 runs at 203 MHz against 360 MHz at code 48, so the run at code 0 ended before its fourth rising edge and the characterisation stopped. The ratio is now 2.0, which only lengthens the runs.

Lock range not bounded at the top of the DAC
  At ss, 1.71 V, -40 C every swept code above the centre locked, up to code 248 at +77.1 MHz of detuning (f(255) 681.6 MHz), so the lock sweep had no unlocked code on that side and the characterisation stopped. Where the sweep reaches the end of the DAC's range and every code there locks, the largest locked detuning is now taken as the lock range on that side, a lower bound of it.

Ring table taken before the ring settled
  The ring table timed the ring's second and third periods after it started from the operating point. On the merged extraction of the drawn ring with the lane's tap loads, that period was up to 0.9% off the settled one (686.7 against 692.9 MHz at code 255 at ss_hot, 736.8 against 731.1 MHz at code 128 at tt), and Magic's unmerged netlist, which starts from a slightly different point, gave another answer. The table now times four periods after seven rising edges, which lie within 0.03% of four periods after fifteen at every corner.

Model held to both routes
  The model required the long and the short route's parameters in every file, and every clock-side parameter carried no route, so a bench that characterised only its own route could not train, and the short route's model took the long route's clock. The clock-side parameters and the slicer's decision instant now carry their route's name, the model loads only the routes that +routes names, and a bench with one route runs it in either mode. Verilator 5.046 failed to compile a function call inside the arguments of a class's new() (phase_mux), so the delay is now read into a variable first.

SPD timed on a tap step and on its first clock edge
  The parameter file's SPD instants came from a 100 ps tap step through 200 ohm, bisected against the SPD's first clock edge from its operating point, and its clock-path run sat at the code nearest 600 MHz on the free-running ring (76 at tt) rather than the trained 81. At tt both transistor samplers then read the tap alike in every compared period on the trained SPD deskew code (55 on the long route, 54 on the short; spd_split 0.00). Bisected on the long route's recorded tap (make spd-tap), the early sampler takes a rising edge 20.3 ps and a falling one 34.4 ps earlier than that step at tt; 7 to 15 ps of it is the first clock edge, since the samplers' latches start from an operating point that need not be a decided state, and the rest is the tap buffer taking the ring's slower edges before their mid-rail crossing. The characterisation now replays one rising and one falling edge of the tap that the clock-path run records into the SPD on the SPD deskew's second edge, keeps a pair of instants for each tap edge, and runs each clock path at the middle of its lock band. In the lane runs at tt that checked it (lane_long and lane_short, commit dba1e02's sources) training set SPD deskew 59 on both routes and spd_split was 1.00 on both; the tap buffer is not changed yet (spd-own-tap).

Benches
-------

Ring bench timed out at ss_hot
  With the extracted ring and six lane benches in the sign-off, the ring deck (256 codes) took 27.7 minutes at ss_hot in CI, and in the release check, run beside the main job on the same 8 cores, it passed the 30-minute limit of a deck and gave no value for the ring rows at ss_hot. The ring bench's limit is now 45 minutes, as the deskew bench's. A shorter deck, with fewer codes measured per run, would be the better fix and is not made.

Deskew bench timed out at ss_hot
   In the whole CI run with the extracted ring, the deskew deck at ss_hot reached code 125 of
   127 when its 30-minute limit ran out (28.0 minutes in the run before, 29.9 here), since every
   bench runs at once on 8 cores and the ring's extraction made the lane and ring runs heavier.
   The bench's limit is now 45 minutes; the deck is unchanged.

Ring bench measured twice
   The first ring_top deck held .meas lines and a run in its control block, so batch mode ran the transient twice and the second measure failed. The measures now live in the control block alone, and the supply is read from v(vdd), since {vdd} is not replaced inside .control.

Silent pass on a failed differential measure
   In the crossed-corner slicer deck, v(a,b) is not supported inside .control, so every measure failed while the error count stayed at 0. The deck now measures a difference vector and stops on a failed measure, which would otherwise keep the previous decision's value.

Idle ring without its load
   The first clk_rx idle deck left the ring taps without the phase mux, and f(255) at ss, 1.71 V, -40 C read 830 MHz instead of 700 MHz. The taps are now loaded as in the ring bench.

Supply-drift deck stopped at a neighbour's clamp
   The first drift deck held the victim's data and the whole clock path, and at tt it stopped on "timestep too small" at an idle neighbour pad's clamp under all three solver attempts, before the clamp's sidewall was folded into its area. The clock and data paths now run as separate decks.

Lane transient over its CPU budget
   The lane_long transient took 10.1 CPU-minutes at ff_cold, 7.7 at tt and 6.8 at ss_hot, against a
   budget of 10 a corner, and 12 to 16 in CI with every bench running at once. These are runs of
   the lane deck alone from commit d6985b6, with each change in turn, two at a time on a shared
   8-core machine, each on a parameter file characterised at its corner and the codes of the
   logic's training on it (schematic, extracted ring). At ff_cold ngspice spent 1.5 to 1.9 minutes
   reading and expanding the deck, 0.3 on the operating point (after dynamic gmin stepping) and 8.3
   in the transient, three quarters of it loading the device models. The transient took 15,219 time
   points, 3,362 of them rejected, against 12,500 and 2,093 at tt and 11,155 and 1,416 at ss_hot:
   the fast, cold devices switch faster, so ngspice takes shorter steps and rejects more of them.
   The same deck's reading took 56 to 111 s as the machine's load changed, so differences of less
   than about 10% are noise.

   Each change was compared with the lane as it was (first row) at ff_cold, long route. Offset is
   the decisions against the eye centre, and clock the lane clock's phase at the first compared bit
   against its final phase.

   =============================================  ====  ========  =====  ======  ======  =====
   Lane at ff_cold                                CPU   Errors    Eye    Offset  Energy  Clock
                                                  min   of bits   UI     UI      pJ/bit  ps
   =============================================  ====  ========  =====  ======  ======  =====
   24 settling, 134 compared, reltol 1e-3, 20 ps  10.1  0 of 137  0.641  -0.046  17.04   +2.7
   relative tolerance 2e-3                        7.2   0 of 137  0.641  -0.042  17.05   +2.2
   40 ps largest step                             8.7   0 of 137  0.641  -0.040  17.04   +3.1
   2e-3 and 40 ps                                 6.8   0 of 137  0.641  -0.026  17.05   +5.3
   20 settling, 128 compared                      8.4   0 of 131  0.641  -0.046  16.91   +3.2
   20 settling, 128 compared, 2e-3 (adopted)      6.8   0 of 131  0.641  -0.042  16.91   +3.9
   =============================================  ====  ========  =====  ======  ======  =====

   The bench now compares 128 bits and those still in flight (131 in every run, with 131 or 132
   neighbour edges) after 20 settling bits, and runs the lane deck alone at a relative tolerance of
   2e-3. At the first compared bit the lane clock's phase was still 2.2 to 5.3 ps from its final
   phase at ff_cold (last column above), where the clock pair's skin tail settles last, and it
   was 2 ps further off at bit 18; the lane benches print that step as clock_phase_step_ps. With both changes the lane took 6.0 CPU-minutes at tt (7.7
   before; offset -0.038 UI against -0.041, clock +2.0 against +1.9 ps, energy 13.79 against 13.89
   pJ/bit) and 6.1 at ss_hot (6.8; offset -0.022 against -0.022 UI, clock +1.6 against +1.0 ps,
   energy 11.22 against 11.30 pJ/bit), with no error and the same eye width. On the short route at
   ff_cold it took 7.9 CPU-minutes against 10.1 (0 errors in 131 bits, eye 0.875 UI as before,
   offset -0.263 against -0.266 UI, clock +0.4 against -1.9 ps, energy 4.55 against 4.49 pJ/bit).
   The 40 ps largest step was not adopted: together with the tolerance it moved the decisions by
   0.020 UI. A second attempt with the 10 ps largest step costs 8.6 CPU-minutes at ff_cold on its
   own (long route, 14,960 time points, 451 of them rejected), on top of the attempt that gave up,
   so a lane that needs it stays over the budget. The whole lane_long bench at tt, characterising
   for itself, printed the same figures with the model's eye 2.4% from the transistors' and 7.0
   CPU-minutes for the transient. The bench prints the transient's CPU as lane_cpu_min and logs
   each attempt's, from the ngspice process's own resource usage, and ngspice's step and time
   statistics go to the deck's log.

CPU budgets exceeded under the sign-off's load
   In the CI run of commit c908ce4 the characterisations took 5.2 to 7.8 CPU-minutes against 6 and
   the lane transients 7.1 to 11.0 against 10, where the CI run of commit 1342d8c, with the same
   decks, had measured 3.2 to 5.1 and 4.9 to 7.7. The lane_long deck of that run at tt, run again
   alone on the idle 8-core machine (ngspice 45, the sign-off's own ngspice settings), took 5.4
   CPU-minutes for the 9.7 that CI printed, with the same 41,682 iterations and 8,705 accepted time
   points, so the deck did the same work and each iteration cost 1.8 times the CPU. Side by side on
   the idle machine, eight copies of the first 40 ns of that deck cost 1.17 times the CPU of one
   copy, and sixteen copies of a ring-table deck on eight cores 1.07 times. Running ngspice beside
   ngspice therefore explains a sixth of the rise at most; the rest came with the flow's eight
   threads and the host's own load, which differ from run to run. Four solver settings were run on
   that deck at tt against it (transient figures only, 128 compared bits): a truncation-error
   tolerance of 10 took 6% less CPU and moved the lane clock by up to 2.8 ps, the trapezoidal method
   11% less and 8.8 ps, a 40 ps largest step 4% less and 12.5 ps, both of the last two 33% less and
   20.0 ps, and looser absolute tolerances nothing. None was adopted, since each moves the lane
   clock more than the 2 ps of one DAC step for a small saving, and the characterisation's decks,
   which the model is trained on, would have to follow. Two runs side by side in each
   characterisation were kept, since they add little CPU. The budgets hold on an idle machine with
   room to spare (5.4 of 10 for the lane at tt) and are exceeded when the host is loaded.

SPD outputs read before the compared window
   The first lane_long run at ss_hot that read the SPD's outputs stopped on a level of 0.30 of vdd
   at 6.4 ns, an output still settling from the operating point before the compared window. The
   outputs are now read 0.7 of a period after each SPD clock edge inside the compared window only,
   and a level between a quarter and three quarters of vdd there still stops the bench.

Eye scan step at UI/256
   At UI/256 the long route's model and transistor eyes still fell in one step at ss_hot, so the
   model's agreement read 0.0%. The lane benches and the characterisation's superposed eye now
   scan at UI/1024 (0.639 against 0.641 UI, 0.31%).

Planted SPD-lock bug no longer caught
  With the parameter file made on each route's own clock, the tap loads and the cuts, the logic bench passed all 27 cases with the planted bug that takes a disagreement of the SPD's samplers as lock (tests/faults/logic_spd_lock.patch). The cases that had caught it (fwd_fast, ring_hold_738 and the three clock-path latencies) did so only where the old file's ring table and clock path happened to leave the samplers apart at the end of a count. A case now holds the ring at 738 MHz with 300 ps rms on each sampler's instant, so that they disagree in many words, and the lock test must still go by the count; with the bug applied it fails.

Logic flow
----------

Full-adder cells in synthesis
  The first synthesis of benilo_rx mapped every adder onto the kit's full-adder cells, the flow's default. Each carry stage took about 1.05 ns at ss, 1.60 V, 100 C, so ring_tune's midpoint rippled for 7 ns and the worst path before placement missed the 6.0 ns word clock by 4.8 ns. Adders are now left to ABC, which maps with the typical Liberty and is given a shorter target. With a 3.0 ns target the same path missed by 1.5 ns before placement, and the worst by 2.1 ns.

Stalled routing in benilo_tx
  At 35% utilisation with no cell padding, detailed routing of benilo_tx stuck at 10 met1 shorts and spacing errors in one place, and each pass took about 5 minutes on two threads. With two sites of padding in global placement, one in detailed placement and 30% utilisation, it routed clean in five passes.

benilo_rx misses the 6.0 ns word clock (attempt 1)
  benilo_rx synthesises to 22,085 cells (3,618 flops, 211.8k um2) and was placed at 50% utilisation on a 654.9 um die. After clock-tree repair (8.7 minutes) and global routing with repair (15.4 minutes) its worst setup slack at ss, 1.60 V, 100 C with the 5% derate was about -2.5 ns (minimum period 8.78 ns against 6.0), and the clk_fwd counter missed 1.667 ns by 0.7 ns. Detailed routing was stopped in its first pass, at 4,085 violations after 11 minutes. The worst paths run from word_align's word-delay mux through the lane map and the PRBS checkers into a 32-input OR (-4.5 ns before repair), through eye_search's width and centre arithmetic across 17 lanes, through ring_tune's midpoint adder, and from the reset synchroniser into 3,600 reset pins through a 13-buffer chain. The fix is a pipeline stage on each of those paths (registered lane-map output before the checkers, registered widths and midpoint, a reset tree or one synchroniser a block) and a counter for clk_fwd without a carry chain; each changes cycle timing, so the logic bench must pass again. The plan then timed clk_word at the ring's top frequency at each Liberty corner (10.8 ns at ss, 1.60 V, 100 C and -40 C, 6.0 ns at ff, 1.95 V, -40 C).

Fast corner made again in the flow's session
  The first corner report read the constraints a second time as an OpenSTA mode with clk_word at 6.0 ns, inside the flow's final step. OpenROAD stopped on signal 11 in makeClock, and the same commands outside the flow lost the default mode's fast scene. The fast corner is now timed in a session of its own on the routed database and its extraction (flow/fast_corner.tcl), with the constraints read once.

benilo_rx congested at 50% utilisation (attempt 2)
  With the clk_fwd divider, registered reads and no reset on the word pipeline, benilo_rx came to 23,027 cells. Placed at 50% with the flow's default met1 reserve of 20%, global routing used 67% of met1 and 69% of met2, and the detailed router still had 10,349 violations at 70% of its first pass after 8 minutes on six threads, mostly met1 shorts; the run was stopped. Its global-route estimate at ss, 1.60 V, -40 C was -0.35 ns, on the PRBS checkers behind the lane map, the phase choice and the framing-word search. Each of those paths got a register stage, and the block went to 40% utilisation.

benilo_rx slower on its extraction than on its global route (attempt 3)
  At 40% (a 734 um die) benilo_rx routed clean in five passes and two antenna repairs, 26 minutes of detailed routing on four threads, with 19,355 violations after the first pass. Its global-route estimate with repair was +0.05 ns at ss, 1.60 V, -40 C, but the extracted routing gave -0.59 ns there: the eye search's step register drove the code arithmetic of all 17 lanes through six buffers, about 5 ns. The step and the checkers' source select are now copied into every lane one word later (the eye search waits five words instead of four after a code change), the eye centres are registered before they drive the codes, setup is repaired to 0.3 ns past zero, and half of met1 is reserved for pin access, which halved the first pass's violations (11,701).

Reference width chain at the cold corner (attempt 4)
  With the step copies, the registered centres, a 0.3 ns repair margin and half of met1 reserved, benilo_rx's first detailed-routing pass had 11,024 violations, and it routed clean with three antenna repairs. The global-route estimate at ss, 1.60 V, -40 C was -0.10 ns and the extraction gave -0.48 ns there (+0.30 ns at 100 C). The worst path runs from a lane's right-edge flag through the priority chain that picks the reference width over 17 lanes, in weak cells with slews of 0.9 to 1.6 ns. The checkers' source-select copies of that run had been merged back into one register, because a packed vector's bits share one driver in synthesis; they are now an unpacked array, which the flow keeps.

Eye-search state decode at the cold corner (attempt 5)
  With the reference lane picked one word before its width (a registered one-hot select and an AND-OR over the lanes), the reference-width chain left the worst paths, and benilo_rx's extracted setup slack at ss, 1.60 V, -40 C rose from -0.48 to -0.21 ns (+0.33 ns at 100 C, hold +0.10 and +0.21 ns, DRC and antenna clean, 61.8 minutes for the whole flow on four threads beside make lane). The worst path now ran from the eye search's state register through the decode of the fine step's last word, buffered out to the fine-edge registers of all 17 lanes, with a weak AND-OR cell on a long wire at the end. Each lane now takes its results on its own strobe, set one word ahead of the last word, and computes its code from its own copy of the state, one word late together with its copy of the step. The next run (make flow on commit 4b69b52) closed every corner: +0.237 ns setup at ss, 1.60 V, -40 C and +0.369 ns at 100 C, hold +0.115 and +0.219 ns, +1.287 and +0.101 ns at ff, 1.95 V, -40 C with clk_word at 6.0 ns, DRC and antenna clean.

Antenna passes of detailed routing (flow time)
  benilo_rx's detailed routing is most of the flow's time: in the recorded make flow on commit 4b69b52 it took 47 minutes on four threads (10,150 s of CPU), 23 of them for the route itself and the rest for five antenna passes, each a whole detailed-routing call after new diodes (7, 2, 2, 1 and 0 nets left after them). To spare passes, the global route's antenna repair was run a second time with a 30% ratio margin on the routed database of that run, alone on 8 threads: it repaired 185 more nets with 266 jumpers and 205 diodes, the route itself took 12.7 minutes, and 3 nets were left after the first antenna pass, each pass about 3 minutes. The run was stopped there, so how many passes it saves is not known, and the margin was not adopted: the flow bench keeps the stock antenna repair.

Strobes split, the state's decode and the lane select late at the cold corner (attempts 6 and 7)
  With the eye search's three strobe copies as unpacked arrays (17 flops each, where synthesis had merged each set into one), the CI run of the change missed setup at ss, 1.60 V, -40 C by 0.312 ns: the state register's decode of the apply word drove the broken flags and deskew codes of all 17 lanes. Those results are now taken on an apply strobe copied into every lane, and the next flow run missed by 0.010 ns on the register port's lane select, whose clamp and compare fed the 17-way status selection. The clamped select is now registered, and the selected lane's status reads one word later after a change of lane_sel.

Flow time against the CI aim (three more attempts)
  In the CI run of commit ccbdbb2, benilo_rx used 188 CPU-minutes (150 of them in detailed routing and its antenna passes) and benilo_tx 11, and the other benches about 200 (their runs' wall times, less the time the lane benches waited for a shared characterisation). On 8 cores that is at least 50 minutes for the spec check however the runs are packed, and with the faults (7.1) and unit tests (1.8) at least 59 minutes for .ci/run, against 74.1 measured in that run and 66.9 in the CI run of commit cd41f9f; the benches other than the flow alone come to at least 25 minutes. Three changes of the flow's settings were tried on benilo_rx, each from the same RTL and constraints, alone or two at a time on four threads each, and none was adopted:
  (1) The stock repair after detailed routing replaced by the same loop with a 20% antenna ratio margin, from the global route of that CI run: it took 167 nets and inserted 326 diodes in the first pass (against 67 nets and 96 diodes), the detailed route after it started from 5,734 violations (2,566), and 18 nets were left (7). Stopped there.
  (2) 50% utilisation and a placement density of 0.60 (a 673 um die against 752): 10 to 11% of the global placement's tiles overflowed (3%), the first detailed route took 87 CPU-minutes (72 on eight threads) and left 71 antenna nets (67). Stopped there.
  (3) 32% utilisation and a placement density of 0.42 (an 841 um die): global placement took 75 s (242), the first detailed route 56.5 CPU-minutes and 15.0 minutes on four threads with 80 antenna nets left (67), and two antenna passes (3 and 0 nets left) ended the route at 24.4 minutes on four threads and 90 CPU-minutes (150 on eight threads). The whole benilo_rx flow took 36.9 minutes on four threads and closed every corner: setup +0.179 ns at ss, 1.60 V, -40 C (+0.237 before) and +0.317 ns at 100 C, hold +0.171 and +0.220 ns, +1.280 and +0.123 ns at ff, 1.95 V, -40 C with clk_word at 6.0 ns, DRC and antenna clean, 276,956 um2 of cells (271,354). It was not adopted, because it buys about a third of the flow's CPU with a die 25% larger in area, and how many antenna passes a route needs changes with where the router ends (five in the CI run, two here).
  The flow keeps its settings. The aim of 30 minutes would take a benilo_rx a fraction of its present 24,142 cells (word_align and eye_search are about 7,000 and 7,800 of them in a hierarchical synthesis with the typical Liberty, each mostly 17 lanes of 16-bit words) and cheaper lane transients (15 to 20 minutes each of the six); neither is attempted here.

Gear's damping read as the trapezoidal method's error
  An earlier comparison rejected trapezoidal integration for the lane deck because it moved the lane clock by 8.8 ps against Gear at the same 20 ps step. Gear was the reference there, and Gear is the setting that is off: at 20 ps its clocks ran 10 to 15 ps late of a 2.5 ps run, because its numerical damping slows the ring's locked phase. Against Gear at 2.5 ps, trapezoidal integration put every clock edge within 1.4 ps at 10 ps and within 0.1 ps at 5 ps (convergence sweep at tt on the long route, doc/convergence_tt_trap.md). A solver setting is now judged against the finest run of either method, never against another coarse one.

SPD sampler unresolved under trapezoidal integration (lane_long, ff_cold)
  With the lane and clock-path decks under trapezoidal integration at 10 ps, the CI run of commit 2946469 took 62.8 minutes and five lane benches repeated the Gear run's figures, but lane_long at ff_cold stopped: an SPD sampler's output stood at 0.65 of vdd 0.7 of a period after the SPD clock edge at 21.2 ns, and the bench refuses an unresolved sample. The deck that stopped was then run again to 24 ns on this bench's codes at ff_cold, once as it stood and once under Gear at 5 ps, with the SPD's inner nodes saved (commit 95255a8's sources, the deck from a `signoff sim` of lane_long at ff_cold on commit 2946469). In both runs the late sampler's tail clock falls about 62 ps before the buffered tap (tp) crosses mid-rail, and that spacing grows by 0.3 to 0.5 ps a period while the ring settles. Under trapezoidal integration the late sampler read high at spacings of 61.6 to 61.9 ps, low at 62.4 ps, and at 62.2 ps its StrongARM stood with sn at 0.88 V and sp climbing from 0.07 to 0.8 V for about 700 ps, since the tap turns the input pair over while the latch is half committed; the NAND latch fell at 21.8 ns and was set again by sp crossing its inverter's trip as the next reset began, so the read at 0.7 of a period met the output at 0.65 of vdd. Under Gear the same sampler read high at 61.8 ps and low at 62.4 ps: the threshold lies at the same spacing in both methods, and Gear's run only happened to place no edge within a few tenths of a picosecond of it. The cause is the trained code, which at ff_cold puts the tap's crossing on the late sampler's decision point (the band's lower edge, spd-own-tap), with a sampler that resolves slowly when its input reverses inside its aperture; any solver setting can land an edge there. The decks went back to Gear at 5 ps. The fix belongs to the SPD's training on its own ring tap, which moves the trained code inside the band; the trapezoidal setting is to be tried again on that work's codes.

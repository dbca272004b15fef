Ring free-running frequency at the highest DAC code

* the DAC, the phase mux and the SPD's tap loads are the fixture, from their schematics
.include circuits/ring_dac.sp
.include circuits/phase_mux.sp
.include circuits/spd_dummy.sp

* power the ring and the DAC
Vdd vdd 0 {vdd}

* hold both injection gates low, so injection is off
Vinjp injp_drive 0 0
Rinjp injp_drive injp 100
Vinjn injn_drive 0 0
Rinjn injn_drive injn 100

* set every DAC bit high through its control resistance
Vcode code_drive 0 {vdd}
Rc0 code_drive c0 1k
Rc1 code_drive c1 1k
Rc2 code_drive c2 1k
Rc3 code_drive c3 1k
Rc4 code_drive c4 1k
Rc5 code_drive c5 1k
Rc6 code_drive c6 1k
Rc7 code_drive c7 1k

Xdac c0 c1 c2 c3 c4 c5 c6 c7 ibias vdd 0 ring_dac
Xring injp injn ibias p0 p1 p2 p3 p4 p5 p6 p7 vdd 0 ilo_ring

* load the taps with the phase mux, phase 0 selected
Vsel sel_drive 0 0
Rsel0 sel_drive s0 1k
Rsel1 sel_drive s1 1k
Rsel2 sel_drive s2 1k
Xmux p0 p1 p2 p3 p4 p5 p6 p7 s0 s1 s2 clk clkb vdd 0 phase_mux

* load every tap with the SPD's input devices, as the SPD and its dummies do in the lane
Xtapload0 p0 vdd 0 spd_dummy
Xtapload1 p1 vdd 0 spd_dummy
Xtapload2 p2 vdd 0 spd_dummy
Xtapload3 p3 vdd 0 spd_dummy
Xtapload4 p4 vdd 0 spd_dummy
Xtapload5 p5 vdd 0 spd_dummy
Xtapload6 p6 vdd 0 spd_dummy
Xtapload7 p7 vdd 0 spd_dummy

* Start away from the ring's symmetric operating point, which is a valid DC solution.
.ic v(p0)=0 v(p4)={vdd}
.option gminsteps=0

.control
set num_threads=1

* ten periods after three to settle, f(255) is above 600 MHz at every corner
tran 5p 20n 0 10p
let half = v(vdd)[0]/2

* time the third and thirteenth edge, each set to -1 first so that a failed meas shows
let tstart = -1
meas tran tstart when v(p0)=$&half rise=3
if tstart = -1
  echo "ring_top.sp: measure tstart failed, the ring does not run at code 255"
  quit 1
end
let tstop = -1
meas tran tstop when v(p0)=$&half rise=13
if tstop = -1
  echo "ring_top.sp: measure tstop failed, the ring does not run at code 255"
  quit 1
end
let fmax_mhz = 10/(tstop - tstart)/1e6
echo "fmax_mhz = $&fmax_mhz"
.endc

.end

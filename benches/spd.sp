SPD sampling instants and dead band for both tap edges

* clock and tap timing
.param per = {1/600e6}
.param edge = 100p
.param start = 300p

* supplies, the cell on its own
vdd vdd 0 {vdd}
vdddut vdddut 0 {vdd}

* clk_rx outputs through the source resistance of its output stage
vck sck 0 pulse(0 {vdd} {start} {edge} {edge} {per/2-edge} {per})
vckb sckb 0 pulse({vdd} 0 {start} {edge} {edge} {per/2-edge} {per})
rck sck ck 500
rckb sckb ckb 500

* SPD deskew at code 0
rc0 c0 0 1k
rc1 c1 0 1k
rc2 c2 0 1k
rc3 c3 0 1k
rc4 c4 0 1k
rc5 c5 0 1k
rc6 c6 0 1k
xdsk ck ckb c0 c1 c2 c3 c4 c5 c6 clk clkb vdd 0 deskew
xclkb_load clkb 0 sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7

* ring tap step through the source resistance of a ring stage
* The step starts far after the timed clock edge and is moved by the searches below.
vtap stap 0 pulse(0 {vdd} 20n {edge} {edge} 20n 40n)
rtap stap tap 1k
* phase mux input on the same tap
xtap_load tap 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6

xdut clk tap early late vdddut 0 spd

* logic inputs on the outputs
xearly_load early 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xlate_load late 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6

.control
set num_threads=1
save clk tap early late vdd

* read the corner's supply
op
let supply = v(vdd)
let half = supply/2
set vs = $&supply
set vh = $&half

* keep the search state in the constants plot, since every analysis opens a new plot
setplot const
let failed = 0
let per = 1/600e6
let tclk = -1
let tstop = 0
let k = 0
let n = 0
let lo = 0
let hi = 0
let mid = 0
let delay = 0
let tone = -1
let tzero = -1
let decided = 0
let held = 0
let falling = 0
let taken = 0
let instant = 0
let early_ps = 0
let late_ps = 0
let early_fall_ps = 0
let late_fall_ps = 0

* time the sampling edge with the tap held low
tran 2p 7n 0 10p
let tedge = -1
meas tran tedge when v(clk)=$vh rise=3
if tedge = -1
  echo "spd.sp: measure tedge failed, no third clk edge in the run"
  quit 1
end
set edge_time = $&tedge
setplot const
destroy all
let tclk = $edge_time
let tstop = tclk + per + 0.2e-9
set tstop = $&tstop

* find each sampler's instant for a rising and a falling tap step by bisecting the step time
* The first two runs of a search check that a step 200 ps before the edge is taken and one 600 ps
* after it is not. A falling step starts from a high tap, so it is taken when the output reads zero.
* A failed meas leaves its vector as it was, so each measure starts from a time of -1 or a level of
* -100 V and the deck stops if it still holds that value.
let falling = 0
while falling < 2
  set tap_edge = rise
  if falling = 1
    set tap_edge = fall
  end
  let k = 0
  while k < 2
    set sampler = early
    if k = 1
      set sampler = late
    end
    let lo = tclk - 0.2e-9
    let hi = tclk + 0.6e-9
    let tone = -1
    let tzero = -1
    let n = 0
    while n < 16
      let mid = (lo + hi)/2
      if n = 0
        let mid = lo
      end
      if n = 1
        let mid = hi
      end
      let delay = mid - 60p
      if falling = 0
        alter @vtap[pulse] = [ 0 $vs $&delay 100p 100p 20n 40n ]
      else
        alter @vtap[pulse] = [ $vs 0 $&delay 100p 100p 20n 40n ]
      end
      tran 2p $tstop 0 10p
      let after = tclk + 0.7*per
      let hold = tclk + per - 0.05e-9
      set after = $&after
      set hold = $&hold
      let tcross = -1
      meas tran tcross when v(tap)=$vh $tap_edge=1
      if tcross = -1
        echo "spd.sp: measure tcross failed, edge $&falling sampler $&k run $&n"
        quit 1
      end
      let vafter = -100
      meas tran vafter find v($sampler) at=$after
      if vafter = -100
        echo "spd.sp: measure vafter failed, edge $&falling sampler $&k run $&n"
        quit 1
      end
      let vhold = -100
      meas tran vhold find v($sampler) at=$hold
      if vhold = -100
        echo "spd.sp: measure vhold failed, edge $&falling sampler $&k run $&n"
        quit 1
      end
      set cross_time = $&tcross
      set level_after = $&vafter
      set level_hold = $&vhold
      echo spd: edge $&falling sampler $&k run $&n tap crossing $&tcross end level $level_hold
      setplot const
      destroy all
      let decided = $level_hold gt $vh
      let held = $level_after gt $vh
      let taken = decided
      if falling = 1
        let taken = 1 - decided
      end
      if n < 2
        if decided ne held
          echo spd: sampler $&k changed its output within the period
          let failed = 1
        end
        if taken eq n
          echo spd: sampler $&k decided $&decided at an end of the search window
          let failed = 1
        end
      end
      if n > 1
        if taken = 1
          let lo = mid
          let tone = $cross_time
        else
          let hi = mid
          let tzero = $cross_time
        end
      end
      let n = n + 1
    end
    if tone < 0 or tzero < 0
      echo spd: sampler $&k never flipped in the search window
      let failed = 1
    end
    let instant = ((tone + tzero)/2 - tclk)*1e12
    if falling = 0
      if k = 0
        let early_ps = instant
      else
        let late_ps = instant
      end
    else
      if k = 0
        let early_fall_ps = instant
      else
        let late_fall_ps = instant
      end
    end
    let k = k + 1
  end
  let falling = falling + 1
end

* print the figures only when every search held
if failed > 0
  echo spd: search failed
  quit 1
end
let dead_band_ps = late_ps - early_ps
let dead_band_fall_ps = late_fall_ps - early_fall_ps
let edge_skew_ps = early_fall_ps - early_ps
echo early_ps = $&early_ps
echo late_ps = $&late_ps
echo early_fall_ps = $&early_fall_ps
echo late_fall_ps = $&late_fall_ps
echo dead_band_ps = $&dead_band_ps
echo dead_band_fall_ps = $&dead_band_fall_ps
echo edge_skew_ps = $&edge_skew_ps
.endc
.end

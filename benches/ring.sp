Ring free-running frequency against DAC code

* power the ring and the DAC
Vdd vdd 0 {vdd}

* hold both injection gates low, so injection is off
Vinjp injp_drive 0 0
Rinjp injp_drive injp 100
Vinjn injn_drive 0 0
Rinjn injn_drive injn 100

* drive the DAC code, set from the control block
Vc0 c0_drive 0 0
Rc0 c0_drive c0 1k
Vc1 c1_drive 0 0
Rc1 c1_drive c1 1k
Vc2 c2_drive 0 0
Rc2 c2_drive c2 1k
Vc3 c3_drive 0 0
Rc3 c3_drive c3 1k
Vc4 c4_drive 0 0
Rc4 c4_drive c4 1k
Vc5 c5_drive 0 0
Rc5 c5_drive c5 1k
Vc6 c6_drive 0 0
Rc6 c6_drive c6 1k
Vc7 c7_drive 0 0
Rc7 c7_drive c7 1k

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

* Start every run away from the ring's symmetric operating point, which is a valid DC solution.
.ic v(p0)=0 v(p4)={vdd}

* Go from a failed Newton start straight to source stepping, which takes a quarter of the
* iterations of gmin stepping on this deck.
.option gminsteps=0

.control
set num_threads=1

* read the supply for the code sources and the threshold
op
let supply = v(vdd)
set vhigh = "$&supply"
let half = supply/2
set vhalf = "$&half"

* Keep the results in the constants plot, because every analysis opens a new plot.
setplot const
let freq = vector(256)*0
let measured = vector(256)*0
let fguess = 100e6
let code = 0
let state = 1
let lo = 0
let hi = 255
let start = 0
let first = 0
let last = 0
let fullscan = 0

* Measure every 32nd code and 255 (state 1), then step down from the code estimated
* for 540 MHz until one lies below 540 MHz (state 2), then up until one lies above
* 660 MHz (state 3). Frequency rises with code, which the first pass checks.
while state < 4
  if measured[code] = 0

    * set the code
    foreach k 0 1 2 3 4 5 6 7
      let bit = floor(code/2^$k) - 2*floor(code/2^($k+1))
      if bit > 0.5
        alter vc$k dc = $vhigh
      else
        alter vc$k dc = 0
      end
    end

    * Run five periods at fguess, which is never above this code's frequency.
    let tstop = 0.4e-9 + 5/fguess
    set tstopv = "$&tstop"
    tran 20p $tstopv

    * time two edges three periods apart
    * A failed meas leaves its vector as it was, so each edge is set to -1 first and the deck
    * stops if it is still -1.
    let ring_edge_a = -1
    meas tran ring_edge_a when v(p0)=$vhalf rise=2
    if ring_edge_a = -1
      echo "ring.sp: measure ring_edge_a failed, the ring does not run at code $&code"
      quit 1
    end
    let ring_edge_b = -1
    meas tran ring_edge_b when v(p0)=$vhalf rise=5
    if ring_edge_b = -1
      echo "ring.sp: measure ring_edge_b failed, the ring does not run at code $&code"
      quit 1
    end
    let freq[code] = 3/(ring_edge_b - ring_edge_a)
    let fmhz = freq[code]/1e6
    echo "code $&code: $&fmhz MHz"
    let measured[code] = 1
  end

  if state = 1
    if code < 255
      let fguess = freq[code]
      let code = code + 32
      if code > 255
        let code = 255
      end
    else

      * find the band from the first pass
      let monotonic = 1
      let found_hi = 0
      let c = 0
      while c <= 255
        let cnext = c + 32
        if cnext > 255
          let cnext = 255
        end
        if c < 255
          if freq[cnext] <= freq[c]
            let monotonic = 0
          end
        end
        if freq[c] < 540e6
          let lo = c
        end
        if (freq[c] > 660e6) and (found_hi = 0)
          let hi = c
          let found_hi = 1
        end
        if c = 255
          let c = 256
        else
          let c = cnext
        end
      end
      let cnext = lo + 32
      if cnext > 255
        let cnext = 255
      end
      if freq[lo] < 540e6
        let start = lo + floor((cnext - lo)*(540e6 - freq[lo])/(freq[cnext] - freq[lo]))
      else
        let start = lo
      end
      if start > hi
        let start = hi
      end
      if monotonic = 0
        echo "first pass is not monotonic, every code is measured"
        let fullscan = 1
        let lo = 0
        let hi = 255
        let start = 0
      end
      let state = 2
      let code = start
      let fguess = freq[lo]
    end
  else
    if state = 2
      if (code <= lo) or (freq[code] < 540e6)
        let first = code
        let last = code
        let state = 3
        if start >= hi
          let state = 4
        end
        let fguess = freq[start]
        let code = start + 1
      else
        let code = code - 1
      end
    else
      let last = code
      if (code >= hi) or ((fullscan = 0) and (freq[code] > 660e6))
        let state = 4
      else
        let fguess = freq[code]
        let code = code + 1
      end
    end
  end
end

* find the largest step between adjacent codes inside 540 to 660 MHz
let step_max = 0
let pairs = 0
let c = first
while c < last
  if (freq[c] >= 540e6) and (freq[c] <= 660e6) and (freq[c+1] >= 540e6) and (freq[c+1] <= 660e6)
    let step = abs(freq[c+1] - freq[c])/600e6*100
    let pairs = pairs + 1
    if step > step_max
      let step_max = step
    end
  end
  let c = c + 1
end

* report
let fmin = freq[0]/1e6
let fmax = freq[255]/1e6
echo "codes $&first to $&last were measured one by one"
echo "fmin_mhz = $&fmin"
echo "fmax_mhz = $&fmax"
if pairs > 0
  echo "step_max_pct = $&step_max"
else
  echo "no two adjacent codes inside 540 to 660 MHz, no step figure"
end
.endc

.end

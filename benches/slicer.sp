Slicer input offset

* clock timing
.param per = {1/600e6}
.param edge = 100p
.param start = 300p

* supplies
vdd vdd 0 {vdd}
vdddut vdddut 0 {vdd}

* slicer clock from the deskew output stage
vclk sclk 0 pulse(0 {vdd} {start} {edge} {edge} {per/2-edge} {per})
rclk sclk clk 500

* data input through the pad's series resistor, moved by the search below
vin sin 0 0.37
rin sin in 50

* reference through the bench's source resistance and its decoupling
vref sref 0 0.37
rref sref ref 2k
xref_decap ref 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

xdut in ref clk outp outn vdddut 0 slicer

* deserialiser inputs on the outputs
xoutp_load outp 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xoutn_load outn 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6

.control
set num_threads=1
save clk outp outn vdd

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
let lo = 0.37 - 0.1
let hi = 0.37 + 0.1
let mid = 0
let n = 0
let decided = 0

* bisect the input against ref = 0.37 V
* The decision is read at the end of the third period, after three decisions at the same input.
* The first two runs check that 100 mV below ref reads zero and 100 mV above reads one. A failed
* meas leaves its vector as it was, so each output starts from -100 V and the deck stops if it
* still reads that.
let tread = 300p + 3*per - 50p
let tstop = tread + 50p
set tread = $&tread
set tstop = $&tstop
while n < 16
  let mid = (lo + hi)/2
  if n = 0
    let mid = lo
  end
  if n = 1
    let mid = hi
  end
  alter vin dc = $&mid
  tran 2p $tstop 0 10p
  let vp = -100
  meas tran vp find v(outp) at=$tread
  if vp = -100
    echo "slicer.sp: measure vp failed at run $&n"
    quit 1
  end
  let vn = -100
  meas tran vn find v(outn) at=$tread
  if vn = -100
    echo "slicer.sp: measure vn failed at run $&n"
    quit 1
  end
  set level_p = $&vp
  set level_n = $&vn
  setplot const
  destroy all
  let decided = $level_p gt $level_n
  let resolved = abs($level_p - $level_n) gt $vh
  echo slicer: run $&n input $&mid outp $level_p outn $level_n
  if resolved = 0
    echo slicer: outputs not resolved at input $&mid
    let failed = 1
  end
  if n < 2
    if decided ne n
      echo slicer: wrong decision 100 mV from ref
      let failed = 1
    end
  else
    if decided = 1
      let hi = mid
    else
      let lo = mid
    end
  end
  let n = n + 1
end

* print the offset only when every decision was resolved
if failed > 0
  echo slicer: search failed
  quit 1
end
let offset_mv = ((lo + hi)/2 - 0.37)*1e3
echo offset_mv = $&offset_mv
.endc
.end

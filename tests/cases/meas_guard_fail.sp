Measure guard on a ramp that stops short of its threshold

* ramp from 1 to 3 ns, its height set from the control block
Vramp a 0 PWL(0 0 1n 0 3n 1)
Rload a 0 1k

.control
set num_threads=1

* time the 0.5 V crossing at two heights, the second of which never reaches it
let run = 0
foreach height 1 0.2
  alter @vramp[pwl] = [ 0 0 1n 0 3n $height ]
  tran 10p 4n
  let tcross = -1
  meas tran tcross when v(a)=0.5 rise=1
  if tcross = -1
    echo "meas_guard_fail.sp: measure tcross failed at run $&run"
    quit 1
  end
  echo "crossing_$&run = $&tcross"
  let run = run + 1
end
echo "meas_guard_fail.sp: every run measured"
.endc
.end

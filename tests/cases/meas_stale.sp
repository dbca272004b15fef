Unguarded measure in a loop of runs

* ramp from 1 to 3 ns, its height set from the control block
Vramp a 0 PWL(0 0 1n 0 3n 1)
Rload a 0 1k

.control
set num_threads=1

* set the vector once and time the 0.5 V crossing at two heights, the second of which never
* reaches it
setplot const
let tcross = -1
let run = 0
foreach height 1 0.2
  alter @vramp[pwl] = [ 0 0 1n 0 3n $height ]
  tran 10p 4n
  meas tran tcross when v(a)=0.5 rise=1
  echo "result $&run $&tcross"
  let run = run + 1
end
.endc
.end

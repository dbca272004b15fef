deskew delay against code

* clock timing
.param per = {1/600e6}
.param edge = 100p
.param start = 300p

* supplies, split so each block's current can be read
vdd vdd 0 {vdd}
vddmux vddmux 0 {vdd}
vdddut vdddut 0 {vdd}

* ring taps through the source resistance of a ring stage
* Every tap starts high, so both clk and clkb fall half a period before their first rising edge,
* as they do in steady state.
vp0 sp0 0 pulse({vdd} 0 {start} {edge} {edge} {per/2-edge} {per})
vp1 sp1 0 pulse({vdd} 0 {start+per/8} {edge} {edge} {per/2-edge} {per})
vp2 sp2 0 pulse({vdd} 0 {start+2*per/8} {edge} {edge} {per/2-edge} {per})
vp3 sp3 0 pulse({vdd} 0 {start+3*per/8} {edge} {edge} {per/2-edge} {per})
vp4 sp4 0 pulse({vdd} 0 {start+4*per/8} {edge} {edge} {per/2-edge} {per})
vp5 sp5 0 pulse({vdd} 0 {start+5*per/8} {edge} {edge} {per/2-edge} {per})
vp6 sp6 0 pulse({vdd} 0 {start+6*per/8} {edge} {edge} {per/2-edge} {per})
vp7 sp7 0 pulse({vdd} 0 {start+7*per/8} {edge} {edge} {per/2-edge} {per})
rp0 sp0 p0 1k
rp1 sp1 p1 1k
rp2 sp2 p2 1k
rp3 sp3 p3 1k
rp4 sp4 p4 1k
rp5 sp5 p5 1k
rp6 sp6 p6 1k
rp7 sp7 p7 1k

* phase 0, clk follows p0 and clkb follows p4
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0
xmux p0 p1 p2 p3 p4 p5 p6 p7 s0 s1 s2 clk clkb vddmux 0 phase_mux

* inputs of the other sixteen lanes, 1.61 fF each at tt
cother clk 0 25.8f
cotherb clkb 0 25.8f

* deskew, with zero-volt sources to read its input current
vsense clk in 0
vsenseb clkb inb 0

* code pins
* Each run applies the code 20 ps after t=0 instead of at the operating point: at ff_cold the
* operating point does not converge directly once a bit is set, while with every bit clear it does.
* The code lines settle long before the first clock edge reaches the deskew, at least 0.6 ns later.
vc0 c0 0 pwl(0 0 20p 0)
vc1 c1 0 pwl(0 0 20p 0)
vc2 c2 0 pwl(0 0 20p 0)
vc3 c3 0 pwl(0 0 20p 0)
vc4 c4 0 pwl(0 0 20p 0)
vc5 c5 0 pwl(0 0 20p 0)
vc6 c6 0 pwl(0 0 20p 0)
xdut in inb c0 c1 c2 c3 c4 c5 c6 out outb vdddut 0 deskew

* even and odd slicers
vdata data 0 0.5
vref ref 0 0.37
xeven data ref out evenp evenn vdd 0 slicer
xodd data ref outb oddp oddn vdd 0 slicer
cevenp evenp 0 5f
cevenn evenn 0 5f
coddp oddp 0 5f
coddn oddn 0 5f

* operating point guesses for the state at t=0
* Without them every run at ff_cold falls back to gmin stepping, at more than a second a run.
* A guess on a node that does not exist is ignored, as long as the values are plain numbers.
.nodeset v(xmux.t0)=0 v(xmux.t1)=0 v(xmux.t2)=0 v(xmux.t3)=0 v(xmux.t4)=0 v(xmux.t5)=0
+ v(xmux.t6)=0 v(xmux.t7)=0 v(xmux.u0)=0 v(xmux.u1)=0 v(xmux.u2)=0 v(xmux.u3)=0
+ v(xmux.v0)=0 v(xmux.v1)=0 v(xmux.w)=0 v(xmux.wb)=0 v(xmux.clk1)=1.8 v(xmux.clk2)=0
+ v(clk)=1.8 v(xmux.clkb1)=1.8 v(xmux.clkb2)=0 v(clkb)=1.8
.nodeset v(xdut.f)=0 v(xdut.g)=1.8 v(xdut.n1)=0 v(xdut.n2)=1.8 v(xdut.n3)=0 v(xdut.n4)=1.8
+ v(xdut.n5)=0 v(xdut.n6)=1.8 v(xdut.n7)=0 v(xdut.n8)=1.8 v(xdut.n9)=0 v(xdut.n10)=1.8
+ v(xdut.n11)=0 v(xdut.n12)=1.8 v(xdut.n13)=0 v(xdut.n14)=1.8 v(xdut.n15)=0 v(xdut.n16)=1.8
+ v(xdut.q)=0 v(out)=1.8
.nodeset v(xdut.fb)=0 v(xdut.gb)=1.8 v(xdut.nb1)=0 v(xdut.nb2)=1.8 v(xdut.nb3)=0 v(xdut.nb4)=1.8
+ v(xdut.nb5)=0 v(xdut.nb6)=1.8 v(xdut.nb7)=0 v(xdut.nb8)=1.8 v(xdut.nb9)=0 v(xdut.nb10)=1.8
+ v(xdut.nb11)=0 v(xdut.nb12)=1.8 v(xdut.nb13)=0 v(xdut.nb14)=1.8 v(xdut.nb15)=0 v(xdut.nb16)=1.8
+ v(xdut.qb)=0 v(outb)=1.8
.nodeset v(xeven.clkb)=0 v(xeven.tail)=1.8 v(xeven.sp)=1.8 v(xeven.sn)=0 v(xeven.spb)=0 v(xeven.snb)=1.8
+ v(evenp)=1.8 v(evenn)=0
.nodeset v(xodd.clkb)=0 v(xodd.tail)=1.8 v(xodd.sp)=1.8 v(xodd.sn)=0 v(xodd.spb)=0 v(xodd.snb)=1.8
+ v(oddp)=1.8 v(oddn)=0

.control
set num_threads=1
save in inb out outb p0 vdd vddmux#branch vdddut#branch vsense#branch

* read the corner's supply for thresholds and code levels
op
let supply = v(vdd)
let half = supply/2
set vs = $&supply
set vh = $&half

* sweep the codes
* Each output is timed on the first rising edge of its input, which follows a falling edge by half a
* period as in steady state. Each run stops shortly after the outb edge, estimated from the previous
* code.
set code = 0
set stop = 8n
set started = 0
while $code < 128
  * apply the code, bit 0 first
  let bits = $code
  let level = $vs*(bits - 2*floor(bits/2))
  let bits = floor(bits/2)
  alter @vc0[pwl] = [ 0 0 20p $&level ]
  let level = $vs*(bits - 2*floor(bits/2))
  let bits = floor(bits/2)
  alter @vc1[pwl] = [ 0 0 20p $&level ]
  let level = $vs*(bits - 2*floor(bits/2))
  let bits = floor(bits/2)
  alter @vc2[pwl] = [ 0 0 20p $&level ]
  let level = $vs*(bits - 2*floor(bits/2))
  let bits = floor(bits/2)
  alter @vc3[pwl] = [ 0 0 20p $&level ]
  let level = $vs*(bits - 2*floor(bits/2))
  let bits = floor(bits/2)
  alter @vc4[pwl] = [ 0 0 20p $&level ]
  let level = $vs*(bits - 2*floor(bits/2))
  let bits = floor(bits/2)
  alter @vc5[pwl] = [ 0 0 20p $&level ]
  let level = $vs*(bits - 2*floor(bits/2))
  let bits = floor(bits/2)
  alter @vc6[pwl] = [ 0 0 20p $&level ]

  * time both outputs
  * A failed meas leaves its vector as it was, so each vector is set to -1 first and the deck
  * stops if it is still -1.
  tran 5p $stop 0 12p
  let dout = -1
  meas tran dout trig v(in) val=$vh rise=1 targ v(out) val=$vh rise=1
  if dout = -1
    echo "deskew.sp: measure dout failed, no output edge in the run window at code $code"
    quit 1
  end
  let doutb = -1
  meas tran doutb trig v(inb) val=$vh rise=1 targ v(outb) val=$vh rise=1
  if doutb = -1
    echo "deskew.sp: measure doutb failed, no output edge in the run window at code $code"
    quit 1
  end
  let tinb = -1
  meas tran tinb when v(inb)=$vh rise=1
  if tinb = -1
    echo "deskew.sp: measure tinb failed, no inb edge in the run window at code $code"
    quit 1
  end

  let dps = dout*1e12
  let dbps = doutb*1e12
  echo code $code out_ps $&dps outb_ps $&dbps
  if $code = 0
    set first = $&dps
    set firstb = $&dbps
  else
    * keep the smallest and largest step of either path
    let step = dps - $last
    let stepb = dbps - $lastb
    if $started = 0
      set low = $&step
      set high = $&step
      set started = 1
    end
    if step < $low
      set low = $&step
    end
    if stepb < $low
      set low = $&stepb
    end
    if step > $high
      set high = $&step
    end
    if stepb > $high
      set high = $&stepb
    end
  end
  set last = $&dps
  set lastb = $&dbps

  * end the next run 100 ps after this code's outb edge
  let next = tinb + doutb + 0.1e-9
  set stop = $&next
  destroy all
  let code = $code + 1
  set code = $&code
end

* measure supply currents, input charge and the clock edge at code 64
alter @vc6[pwl] = [ 0 0 20p $vs ]
alter @vc5[pwl] = [ 0 0 20p 0 ]
alter @vc4[pwl] = [ 0 0 20p 0 ]
alter @vc3[pwl] = [ 0 0 20p 0 ]
alter @vc2[pwl] = [ 0 0 20p 0 ]
alter @vc1[pwl] = [ 0 0 20p 0 ]
alter @vc0[pwl] = [ 0 0 20p 0 ]
tran 5p 8e-9 0 12p

* stop on a run that ended short, since the windows below would be cut to it without a report
let tlast = time[length(time)-1]
if tlast < 7.99e-9
  echo "deskew.sp: the run at code 64 stopped at $&tlast s, short of 8 ns"
  quit 1
end
let tbegin = 8e-9 - 2/600e6
let lower = 0.1*$vs
let upper = 0.9*$vs

* A supply current or a charge of -100 is as far out of reach as a time of -1, so either marks
* a failed meas.
let idut = -100
meas tran idut avg i(vdddut) from=$&tbegin to=8e-9
if idut = -100
  echo "deskew.sp: measure idut failed at code 64"
  quit 1
end
let imux = -100
meas tran imux avg i(vddmux) from=$&tbegin to=8e-9
if imux = -100
  echo "deskew.sp: measure imux failed at code 64"
  quit 1
end
let trise = -1
meas tran trise when v(in)=$vh rise=3
if trise = -1
  echo "deskew.sp: measure trise failed at code 64"
  quit 1
end
let tclk = -1
meas tran tclk trig v(p0) val=$vh rise=3 targ v(in) val=$vh rise=3
if tclk = -1
  echo "deskew.sp: measure tclk failed at code 64"
  quit 1
end
let tedge = -1
meas tran tedge trig v(in) val=$&lower rise=3 targ v(in) val=$&upper rise=3
if tedge = -1
  echo "deskew.sp: measure tedge failed at code 64"
  quit 1
end
let qfrom = trise - 0.3e-9
let qto = trise + 0.5e-9
let qin = -100
meas tran qin integ i(vsense) from=$&qfrom to=$&qto
if qin = -100
  echo "deskew.sp: measure qin failed at code 64"
  quit 1
end
if idut < 0 & imux < 0
  let idut_ua = -idut*1e6
  let imux_ua = -imux*1e6
  echo deskew: supply current at code 64 $&idut_ua uA
  echo phase_mux: supply current with 17 lanes $&imux_ua uA
end
if qin > 0
  let cin_ff = qin/$vs*1e15
  echo deskew: input capacitance of in $&cin_ff fF
end
if tclk > 0 & tedge > 0
  let tclk_ps = tclk*1e12
  let tedge_ps = tedge*1e12
  echo phase_mux: p0 to clk rising $&tclk_ps ps
  echo phase_mux: clk rise time from 10 to 90 percent $&tedge_ps ps
end

* print the figures
let span = $last - $first
let spanb = $lastb - $firstb
if spanb < span
  let span = spanb
end
echo step_min_ps = $low
echo step_max_ps = $high
echo range_ps = $&span
.endc
.end

* ring_dac
.subckt ring_dac c0 c1 c2 c3 c4 c5 c6 c7 ibias vdd vss

* reference, about 43 uA at tt
XR1 vdd nref sky130_fd_pr__res_generic_po w=0.5 l=216 r=304 $ about 19 kohm with two single-cut heads of 152 ohm
XMREF nref nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 $ diode, 32 units
Cwnr nref vss 20f $ wire estimate

* base current, 64 units
XMBS ibias vdd db vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=64 $ always on, gives the base the same stack as a bit
XMB db nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=64 $ f(0) below 540 MHz at ff_cold, ring still runs at ss_hot

* binary bits, bit k is 2^k units
* Switching bits on kicks nref through the sink gates, and the ring frequency settles
* with a time constant of about 20 ns (at ff_cold, from code 0 to 80, it first overshoots by 15%).
XMS0 ibias c0 d0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit switch
XMU0 d0 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink, l=4 for matching and output resistance
XMS1 ibias c1 d1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2
XMU1 d1 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XMS2 ibias c2 d2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4
XMU2 d2 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
XMS3 ibias c3 d3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
XMU3 d3 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
XMS4 ibias c4 d4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16
XMU4 d4 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
XMS5 ibias c5 d5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32
XMU5 d5 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32
XMS6 ibias c6 d6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=64
XMU6 d6 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=64
XMS7 ibias c7 d7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=128
XMU7 d7 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=128
Cwib ibias vss 10f $ wire estimate

.ends ring_dac

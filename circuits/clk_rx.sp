* clk_rx
.subckt clk_rx inp inn outp outn vdd vss

* bias, about 22 uA set by a poly resistor
XMb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide enough that the tail copy stays saturated at a common mode of 0.37 V
Xrb pb vss sky130_fd_pr__res_generic_po w=0.5 l=230 r=304 $ about 25 kohm, r is two single-cut heads of 152 ohm
Cwpb pb vss 2f $ wire estimate

* tail, four times the bias
XMt tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ about 76 uA at 0.37 V, falls to 48 uA at 0.9 V where it runs out of headroom
Cwtail tail vss 2f $ wire estimate

* input pair
XMip d1 inp tail vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ minimum length for the lowest threshold, still conducting at a common mode of 0.9 V and 1.71 V
XMin d2 inn tail vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches XMip

* diode loads
XMd1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum length keeps the mirror poles above 2 GHz
XMd2 d2 d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMd1
Cwd1 d1 vss 2f $ wire estimate
Cwd2 d2 vss 2f $ wire estimate

* mirrors to the two outputs, oa high when inp > inn
XMna oa d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 copy of the inp branch
XMnb ob d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 copy of the inn branch
XMm2 m2 d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inn branch into the PMOS mirror of oa
XMm1 m1 d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inp branch into the PMOS mirror of ob
XMp2 m2 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS width for a similar gate drive
XMp1 m1 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMp2
XMpa oa m2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 0.9:1, trims the slower PMOS path so the duty cycle is centred at tt
XMpb ob m1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ matches XMpa
Cwm1 m1 vss 2f $ wire estimate
Cwm2 m2 vss 2f $ wire estimate
Cwoa oa vss 1f $ wire estimate
Cwob ob vss 1f $ wire estimate

* output buffers
XMa1p ia oa vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ small, oa is a slow current-driven node
XMa1n ia oa vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 2:1 puts the trip point near the balanced level of oa
XMa2p outp ia vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 fF injection load
XMa2n outp ia vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same
XMb1p ib ob vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ mirror of XMa1p
XMb1n ib ob vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ mirror of XMa1n
XMb2p outn ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror of XMa2p
XMb2n outn ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of XMa2n
Cwia ia vss 1f $ wire estimate
Cwib ib vss 1f $ wire estimate
Cwoutp outp vss 2f $ wire estimate
Cwoutn outn vss 2f $ wire estimate

* weak cross-coupled pair on ia and ib
* It pulls the late edge of one side towards the early edge of the other, so outp and outn cross together.
XMxap ib ia vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, weak against XMb1p so it never holds a state
XMxan ib ia vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XMxbp ia ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of XMxap
XMxbn ia ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of XMxan

.ends clk_rx

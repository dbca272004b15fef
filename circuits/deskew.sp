* deskew
.subckt deskew in inb c0 c1 c2 c3 c4 c5 c6 out outb vdd vss

* code lines, shared by both paths
* cbK is low while bit K is set. The channel of every unit of bit K is tied to cbK, so the
* channel charge of each node edge flows through the line driver, which must hold the line still.
XMl0n cb0 c0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 $ 8 um at least: a softer line lets its units load less, which showed as uneven steps
XMl0p cb0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 $ twice the nfet, holds cbK high when the bit is clear
Cwl0 cb0 vss 15f $ wire estimate
XMl1n cb1 c1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 $ as bit 0
XMl1p cb1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 $ as bit 0
Cwl1 cb1 vss 15f $ wire estimate
XMl2n cb2 c2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 $ as bit 0
XMl2p cb2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 $ as bit 0
Cwl2 cb2 vss 15f $ wire estimate
XMl3n cb3 c3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 $ as bit 0
XMl3p cb3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 $ as bit 0
Cwl3 cb3 vss 15f $ wire estimate
XMl4n cb4 c4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 $ as bit 0
XMl4p cb4 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 $ as bit 0
Cwl4 cb4 vss 15f $ wire estimate
XMl5n cb5 c5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 $ as bit 0
XMl5p cb5 c5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 $ as bit 0
Cwl5 cb5 vss 15f $ wire estimate
XMl6n cb6 c6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 $ 16 um for the 128 halves of bit 6
XMl6p cb6 c6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 $ as bit 0
Cwl6 cb6 vss 15f $ wire estimate

* path from in to out

* input inverter
XMfn f in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, the clock pair fans out to 17 lanes
XMfp f in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
Cwf f vss 1f $ wire estimate

* guard node
* A fixed load near that of a high code gives stage 1 the input edge of an inner stage, so the
* units on the first pair weigh what the others weigh where the steps are smallest.
XMgn g f vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as the delay stages
XMgp g f vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as the delay stages
Cwg g vss 1f $ wire estimate
XMgc vss g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=14 $ 14 unit halves, always on

* delay stages
* A unit is two nfet capacitors of 0.42 by 0.53 um, one on each node of a pair (n1 and n2, n3 and n4,
* and so on), so it loads one rising and one falling edge. Its channel is tied to the code line.
* Bits 3 to 6 are spread evenly over the eight pairs and bits 0 to 2 sit one unit to a pair on
* all pairs but the fifth, so node loads never differ by more than one half.

* stage 1
XM1n n1 g vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 0.7 um with the 0.53 um caps sets the unit near 11 ps at tt
XM1p n1 g vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ twice the nfet, rise and fall delays within 10 ps of each other
Cw1 n1 vss 1f $ wire estimate
XC1u6 cb6 n1 cb6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ bit 6, 8 halves
XC1u5 cb5 n1 cb5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ bit 5, 4 halves
XC1u4 cb4 n1 cb4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ bit 4, 2 halves
XC1u3 cb3 n1 cb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 3, 1 half
XC1u2 cb2 n1 cb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 2, 1 half

* stage 2
XM2n n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as stage 1
XM2p n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as stage 1
Cw2 n2 vss 1f $ wire estimate
XC2u6 cb6 n2 cb6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ bit 6, 8 halves
XC2u5 cb5 n2 cb5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ bit 5, 4 halves
XC2u4 cb4 n2 cb4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ bit 4, 2 halves
XC2u3 cb3 n2 cb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 3, 1 half
XC2u2 cb2 n2 cb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 2, 1 half

* stage 3
XM3n n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as stage 1
XM3p n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as stage 1
Cw3 n3 vss 1f $ wire estimate
XC3u6 cb6 n3 cb6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ bit 6, 8 halves
XC3u5 cb5 n3 cb5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ bit 5, 4 halves
XC3u4 cb4 n3 cb4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ bit 4, 2 halves
XC3u3 cb3 n3 cb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 3, 1 half
XC3u1 cb1 n3 cb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 1, 1 half

* stage 4
XM4n n4 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as stage 1
XM4p n4 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as stage 1
Cw4 n4 vss 1f $ wire estimate
XC4u6 cb6 n4 cb6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ bit 6, 8 halves
XC4u5 cb5 n4 cb5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ bit 5, 4 halves
XC4u4 cb4 n4 cb4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ bit 4, 2 halves
XC4u3 cb3 n4 cb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 3, 1 half
XC4u1 cb1 n4 cb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 1, 1 half

* stage 5
XM5n n5 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as stage 1
XM5p n5 n4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as stage 1
Cw5 n5 vss 1f $ wire estimate
XC5u6 cb6 n5 cb6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ bit 6, 8 halves
XC5u5 cb5 n5 cb5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ bit 5, 4 halves
XC5u4 cb4 n5 cb4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ bit 4, 2 halves
XC5u3 cb3 n5 cb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 3, 1 half
XC5u2 cb2 n5 cb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 2, 1 half

* stage 6
XM6n n6 n5 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as stage 1
XM6p n6 n5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as stage 1
Cw6 n6 vss 1f $ wire estimate
XC6u6 cb6 n6 cb6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ bit 6, 8 halves
XC6u5 cb5 n6 cb5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ bit 5, 4 halves
XC6u4 cb4 n6 cb4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ bit 4, 2 halves
XC6u3 cb3 n6 cb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 3, 1 half
XC6u2 cb2 n6 cb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 2, 1 half

* stage 7
XM7n n7 n6 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as stage 1
XM7p n7 n6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as stage 1
Cw7 n7 vss 1f $ wire estimate
XC7u6 cb6 n7 cb6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ bit 6, 8 halves
XC7u5 cb5 n7 cb5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ bit 5, 4 halves
XC7u4 cb4 n7 cb4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ bit 4, 2 halves
XC7u3 cb3 n7 cb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 3, 1 half
XC7u0 cb0 n7 cb0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 0, 1 half

* stage 8
XM8n n8 n7 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as stage 1
XM8p n8 n7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as stage 1
Cw8 n8 vss 1f $ wire estimate
XC8u6 cb6 n8 cb6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ bit 6, 8 halves
XC8u5 cb5 n8 cb5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ bit 5, 4 halves
XC8u4 cb4 n8 cb4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ bit 4, 2 halves
XC8u3 cb3 n8 cb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 3, 1 half
XC8u0 cb0 n8 cb0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 0, 1 half

* stage 9
XM9n n9 n8 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as stage 1
XM9p n9 n8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as stage 1
Cw9 n9 vss 1f $ wire estimate
XC9u6 cb6 n9 cb6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ bit 6, 8 halves
XC9u5 cb5 n9 cb5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ bit 5, 4 halves
XC9u4 cb4 n9 cb4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ bit 4, 2 halves
XC9u3 cb3 n9 cb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 3, 1 half

* stage 10
XM10n n10 n9 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as stage 1
XM10p n10 n9 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as stage 1
Cw10 n10 vss 1f $ wire estimate
XC10u6 cb6 n10 cb6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ bit 6, 8 halves
XC10u5 cb5 n10 cb5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ bit 5, 4 halves
XC10u4 cb4 n10 cb4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ bit 4, 2 halves
XC10u3 cb3 n10 cb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 3, 1 half

* stage 11
XM11n n11 n10 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as stage 1
XM11p n11 n10 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as stage 1
Cw11 n11 vss 1f $ wire estimate
XC11u6 cb6 n11 cb6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ bit 6, 8 halves
XC11u5 cb5 n11 cb5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ bit 5, 4 halves
XC11u4 cb4 n11 cb4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ bit 4, 2 halves
XC11u3 cb3 n11 cb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 3, 1 half
XC11u2 cb2 n11 cb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 2, 1 half

* stage 12
XM12n n12 n11 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as stage 1
XM12p n12 n11 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as stage 1
Cw12 n12 vss 1f $ wire estimate
XC12u6 cb6 n12 cb6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ bit 6, 8 halves
XC12u5 cb5 n12 cb5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ bit 5, 4 halves
XC12u4 cb4 n12 cb4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ bit 4, 2 halves
XC12u3 cb3 n12 cb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 3, 1 half
XC12u2 cb2 n12 cb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 2, 1 half

* stage 13
XM13n n13 n12 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as stage 1
XM13p n13 n12 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as stage 1
Cw13 n13 vss 1f $ wire estimate
XC13u6 cb6 n13 cb6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ bit 6, 8 halves
XC13u5 cb5 n13 cb5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ bit 5, 4 halves
XC13u4 cb4 n13 cb4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ bit 4, 2 halves
XC13u3 cb3 n13 cb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 3, 1 half
XC13u1 cb1 n13 cb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 1, 1 half

* stage 14
XM14n n14 n13 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as stage 1
XM14p n14 n13 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as stage 1
Cw14 n14 vss 1f $ wire estimate
XC14u6 cb6 n14 cb6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ bit 6, 8 halves
XC14u5 cb5 n14 cb5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ bit 5, 4 halves
XC14u4 cb4 n14 cb4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ bit 4, 2 halves
XC14u3 cb3 n14 cb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 3, 1 half
XC14u1 cb1 n14 cb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 1, 1 half

* stage 15
XM15n n15 n14 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as stage 1
XM15p n15 n14 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as stage 1
Cw15 n15 vss 1f $ wire estimate
XC15u6 cb6 n15 cb6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ bit 6, 8 halves
XC15u5 cb5 n15 cb5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ bit 5, 4 halves
XC15u4 cb4 n15 cb4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ bit 4, 2 halves
XC15u3 cb3 n15 cb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 3, 1 half
XC15u2 cb2 n15 cb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 2, 1 half

* stage 16
XM16n n16 n15 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as stage 1
XM16p n16 n15 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as stage 1
Cw16 n16 vss 1f $ wire estimate
XC16u6 cb6 n16 cb6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ bit 6, 8 halves
XC16u5 cb5 n16 cb5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ bit 5, 4 halves
XC16u4 cb4 n16 cb4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ bit 4, 2 halves
XC16u3 cb3 n16 cb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 3, 1 half
XC16u2 cb2 n16 cb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 2, 1 half

* tail and output
* The tail node carries the same fixed load as the guard node, for the last pair's sake.
XMqn q n16 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as the delay stages
XMqp q n16 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as the delay stages
Cwq q vss 1f $ wire estimate
XMqc vss q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=14 $ as the guard node
XMon out q vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives one slicer clock pin with an 80 ps edge at tt
XMop out q vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice the nfet
Cwo out vss 2f $ wire estimate

* path from inb to outb

* input inverter
XMfbn fb inb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the out path
XMfbp fb inb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the out path
Cwfb fb vss 1f $ wire estimate

* guard node
XMgbn gb fb vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as the out path
XMgbp gb fb vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as the out path
Cwgb gb vss 1f $ wire estimate
XMgbc vss gb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=14 $ as the out path

* stage 1
XMb1n nb1 gb vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as the out path
XMb1p nb1 gb vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as the out path
Cwb1 nb1 vss 1f $ wire estimate
XCb1u6 cb6 nb1 cb6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ as the out path
XCb1u5 cb5 nb1 cb5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ as the out path
XCb1u4 cb4 nb1 cb4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ as the out path
XCb1u3 cb3 nb1 cb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the out path
XCb1u2 cb2 nb1 cb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the out path

* stage 2
XMb2n nb2 nb1 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as the out path
XMb2p nb2 nb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as the out path
Cwb2 nb2 vss 1f $ wire estimate
XCb2u6 cb6 nb2 cb6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ as the out path
XCb2u5 cb5 nb2 cb5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ as the out path
XCb2u4 cb4 nb2 cb4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ as the out path
XCb2u3 cb3 nb2 cb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the out path
XCb2u2 cb2 nb2 cb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the out path

* stage 3
XMb3n nb3 nb2 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as the out path
XMb3p nb3 nb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as the out path
Cwb3 nb3 vss 1f $ wire estimate
XCb3u6 cb6 nb3 cb6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ as the out path
XCb3u5 cb5 nb3 cb5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ as the out path
XCb3u4 cb4 nb3 cb4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ as the out path
XCb3u3 cb3 nb3 cb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the out path
XCb3u1 cb1 nb3 cb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the out path

* stage 4
XMb4n nb4 nb3 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as the out path
XMb4p nb4 nb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as the out path
Cwb4 nb4 vss 1f $ wire estimate
XCb4u6 cb6 nb4 cb6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ as the out path
XCb4u5 cb5 nb4 cb5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ as the out path
XCb4u4 cb4 nb4 cb4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ as the out path
XCb4u3 cb3 nb4 cb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the out path
XCb4u1 cb1 nb4 cb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the out path

* stage 5
XMb5n nb5 nb4 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as the out path
XMb5p nb5 nb4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as the out path
Cwb5 nb5 vss 1f $ wire estimate
XCb5u6 cb6 nb5 cb6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ as the out path
XCb5u5 cb5 nb5 cb5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ as the out path
XCb5u4 cb4 nb5 cb4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ as the out path
XCb5u3 cb3 nb5 cb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the out path
XCb5u2 cb2 nb5 cb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the out path

* stage 6
XMb6n nb6 nb5 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as the out path
XMb6p nb6 nb5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as the out path
Cwb6 nb6 vss 1f $ wire estimate
XCb6u6 cb6 nb6 cb6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ as the out path
XCb6u5 cb5 nb6 cb5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ as the out path
XCb6u4 cb4 nb6 cb4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ as the out path
XCb6u3 cb3 nb6 cb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the out path
XCb6u2 cb2 nb6 cb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the out path

* stage 7
XMb7n nb7 nb6 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as the out path
XMb7p nb7 nb6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as the out path
Cwb7 nb7 vss 1f $ wire estimate
XCb7u6 cb6 nb7 cb6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ as the out path
XCb7u5 cb5 nb7 cb5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ as the out path
XCb7u4 cb4 nb7 cb4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ as the out path
XCb7u3 cb3 nb7 cb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the out path
XCb7u0 cb0 nb7 cb0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the out path

* stage 8
XMb8n nb8 nb7 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as the out path
XMb8p nb8 nb7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as the out path
Cwb8 nb8 vss 1f $ wire estimate
XCb8u6 cb6 nb8 cb6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ as the out path
XCb8u5 cb5 nb8 cb5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ as the out path
XCb8u4 cb4 nb8 cb4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ as the out path
XCb8u3 cb3 nb8 cb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the out path
XCb8u0 cb0 nb8 cb0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the out path

* stage 9
XMb9n nb9 nb8 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as the out path
XMb9p nb9 nb8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as the out path
Cwb9 nb9 vss 1f $ wire estimate
XCb9u6 cb6 nb9 cb6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ as the out path
XCb9u5 cb5 nb9 cb5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ as the out path
XCb9u4 cb4 nb9 cb4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ as the out path
XCb9u3 cb3 nb9 cb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the out path

* stage 10
XMb10n nb10 nb9 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as the out path
XMb10p nb10 nb9 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as the out path
Cwb10 nb10 vss 1f $ wire estimate
XCb10u6 cb6 nb10 cb6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ as the out path
XCb10u5 cb5 nb10 cb5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ as the out path
XCb10u4 cb4 nb10 cb4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ as the out path
XCb10u3 cb3 nb10 cb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the out path

* stage 11
XMb11n nb11 nb10 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as the out path
XMb11p nb11 nb10 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as the out path
Cwb11 nb11 vss 1f $ wire estimate
XCb11u6 cb6 nb11 cb6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ as the out path
XCb11u5 cb5 nb11 cb5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ as the out path
XCb11u4 cb4 nb11 cb4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ as the out path
XCb11u3 cb3 nb11 cb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the out path
XCb11u2 cb2 nb11 cb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the out path

* stage 12
XMb12n nb12 nb11 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as the out path
XMb12p nb12 nb11 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as the out path
Cwb12 nb12 vss 1f $ wire estimate
XCb12u6 cb6 nb12 cb6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ as the out path
XCb12u5 cb5 nb12 cb5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ as the out path
XCb12u4 cb4 nb12 cb4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ as the out path
XCb12u3 cb3 nb12 cb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the out path
XCb12u2 cb2 nb12 cb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the out path

* stage 13
XMb13n nb13 nb12 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as the out path
XMb13p nb13 nb12 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as the out path
Cwb13 nb13 vss 1f $ wire estimate
XCb13u6 cb6 nb13 cb6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ as the out path
XCb13u5 cb5 nb13 cb5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ as the out path
XCb13u4 cb4 nb13 cb4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ as the out path
XCb13u3 cb3 nb13 cb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the out path
XCb13u1 cb1 nb13 cb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the out path

* stage 14
XMb14n nb14 nb13 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as the out path
XMb14p nb14 nb13 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as the out path
Cwb14 nb14 vss 1f $ wire estimate
XCb14u6 cb6 nb14 cb6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ as the out path
XCb14u5 cb5 nb14 cb5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ as the out path
XCb14u4 cb4 nb14 cb4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ as the out path
XCb14u3 cb3 nb14 cb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the out path
XCb14u1 cb1 nb14 cb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the out path

* stage 15
XMb15n nb15 nb14 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as the out path
XMb15p nb15 nb14 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as the out path
Cwb15 nb15 vss 1f $ wire estimate
XCb15u6 cb6 nb15 cb6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ as the out path
XCb15u5 cb5 nb15 cb5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ as the out path
XCb15u4 cb4 nb15 cb4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ as the out path
XCb15u3 cb3 nb15 cb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the out path
XCb15u2 cb2 nb15 cb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the out path

* stage 16
XMb16n nb16 nb15 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as the out path
XMb16p nb16 nb15 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as the out path
Cwb16 nb16 vss 1f $ wire estimate
XCb16u6 cb6 nb16 cb6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ as the out path
XCb16u5 cb5 nb16 cb5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ as the out path
XCb16u4 cb4 nb16 cb4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ as the out path
XCb16u3 cb3 nb16 cb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the out path
XCb16u2 cb2 nb16 cb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the out path

* tail and output
XMqbn qb nb16 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as the out path
XMqbp qb nb16 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as the out path
Cwqb qb vss 1f $ wire estimate
XMqbc vss qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=14 $ as the out path
XMobn outb qb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as the out path
XMobp outb qb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the out path
Cwob outb vss 2f $ wire estimate

.ends deskew

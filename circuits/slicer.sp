* slicer
.subckt slicer in ref clk outp outn vdd vss

* clock inverter, tail and resets run on clkb
XMckp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2:1 for balanced edges into about 25 fF of tail and reset gates
XMckn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ its falling edge turns the tail on, about 60 ps at tt
Cwckb clkb vss 2f $ wire estimate

* tail
XMtail tail clkb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ keeps the tail within 0.1 V of vdd, the inputs need all of it at ref 0.55 V, 1.71 V, -40 C
Cwtail tail vss 1f $ wire estimate

* ref decoupling
* Both slicers kick about 5 fC into ref at each clock edge, and ref comes from outside the lane.
Xcref ref vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about 0.5 pF, two slicers hold ref within 3 mV of its source for any source up to 1 kohm

* input pair, the in branch drives sn and the ref branch drives sp
XMin xn in tail vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ minimum length for the lowest threshold (0.92 V at ss, -40 C against 1.03 V at 0.2 um), 8 um keeps the kick near 5 fC
XMref xp ref tail vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMin

* cross-coupled pair
XMlpn sn sp xn vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ small, a wider pfet loads xn and slows the cold corner
XMlpp sp sn xp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches XMlpn
XMlnn sn sp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, it only has to pull the losing side back to vss
XMlnp sp sn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMlnn
Cwsn sn vss 1f $ wire estimate
Cwsp sp vss 1f $ wire estimate

* reset to vss while clk is low
XMrsn sn clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clears sn well within the low half of clk
XMrsp sp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches XMrsn
XMrxn xn clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clears xn too, so no decision is carried into the next
XMrxp xp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches XMrxn

* inverters between the StrongARM and the latch
* sn and sp rise together to about 0.7 V before they split, so the latch must not see that common rise.
XMinp spb sp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 puts the trip point near 0.84 V, above the common rise
XMinn spb sp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same
XMimp snb sn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of XMinp
XMimn snb sn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of XMinn

* NAND latch, outp = nand(spb, outn) and outn = nand(snb, outp)
XMap1 outp spb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sets outp into 5 fF plus the other NAND
XMap2 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds outp high
XMan1 outp spb an vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, about 1 um effective
XMan2 an outn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same
XMbp1 outn snb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror of XMap1
XMbp2 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of XMap2
XMbn1 outn snb bn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of XMan1
XMbn2 bn outp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of XMan2
Cwoutp outp vss 1f $ wire estimate
Cwoutn outn vss 1f $ wire estimate

.ends slicer

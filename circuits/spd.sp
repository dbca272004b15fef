* spd
.subckt spd clk tap early late vdd vss

* tap buffer
* The samplers' input pairs on the ring tap would add about 4 fF to every tap (with the dummies)
* and take the ring's f(255) at ss, 1.71 V, -40 C to 610 MHz, so the tap drives one minimum
* inverter and both samplers take its buffered copy.
XMb1n tb tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, about 1 fF on the ring tap with its pfet; spd_dummy puts the same on every other tap
XMb1p tb tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum too; its trip point, 0.83 V at tt, is the sampling threshold
XMb2n tbuf tb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives both sampler inputs, about 5 fF
XMb2p tbuf tb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet
Cwtap tap vss 0.5f $ wire estimate, the spur from the ring tap
Cwtb tb vss 0.5f $ wire estimate
Cwtbuf tbuf vss 1f $ wire estimate, the spur to both samplers

* clock inputs, one for each path
XMe1n ae clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two equal inputs load the deskew output with about 6 fF
XMe1p ae clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet
XMl1n al clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMe1n
XMl1p al clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as XMe1p
Cwae ae vss 1f $ wire estimate
Cwal al vss 1f $ wire estimate

* dead band
* The late sampler's clock is held back by gate load on bl, read by a low-threshold inverter.
* That delay alone still grows from ff_cold to ss_hot. The early path carries a poly and MIM RC,
* whose delay grows about twice as much in proportion, so the difference holds near 40 ps.
XMe2n bed ae vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the late driver
XMe2p bed ae vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the late driver
XRe bed be sky130_fd_pr__res_generic_po w=0.5 l=3 $ about 326 ohm, sets the early RC with XCe
XCe be vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 $ about 6 fF
XCge vss be vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest gate load, the kind that loads bl
XMe3n cke be vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ strong nfet puts the trip near 0.55 V, as the late receiver
XMe3p cke be vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, its rise has the half period to reset the sampler
XMe4p cke clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets cke while clk is low, since XMe3p alone is too weak at ss_hot
XCke vss cke vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ slows the tail edge to the shape the compensation was tuned with
XMl2n bl al vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ its pfet charges bl on the rising clock
XMl2p bl al vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet
XCgl vss bl vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ gate load that sets the dead band, about 29 fF in inversion; the band moves 3 to 4 ps for each 0.1 um of width
XMl3n ckl bl vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ trips near the nfet threshold, which falls at ss_hot and so takes back some of the delay
XMl3p ckl bl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMe3p
XMl4p ckl clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMe4p
XCkl vss ckl vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XCke
Cwbed bed vss 1f $ wire estimate
Cwbe be vss 1f $ wire estimate
Cwbl bl vss 1f $ wire estimate
Cwcke cke vss 1f $ wire estimate
Cwckl ckl vss 1f $ wire estimate

* sampler reference, a third of vdd
XRtop vdd ref sky130_fd_pr__res_generic_po w=0.4 l=180 $ 25 kohm, 48 uA through the pair
XRbot ref vss sky130_fd_pr__res_generic_po w=0.4 l=90 $ half of XRtop
XCref ref vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ about 0.3 pF, keeps the kick of both samplers on ref below 10 mV
Cwref ref vss 2f $ wire estimate

* early sampler, a PMOS StrongARM with a NAND latch as in the slicer
XMetail etail cke vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ keeps the tail within 0.1 V of vdd because the pair has little overdrive at ref 0.57 V, 1.71 V, -40 C
XMein exn tbuf etail vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ wide enough to decide within the tail pulse at ss, 1.71 V, -40 C
XMeref exp ref etail vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches the tap input
XMelpn esn esp exn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ narrower than the pair, a wider pfet only loads sn and sp
XMelpp esp esn exp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches XMelpn
XMelnn esn esp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only pulls the losing side back
XMelnp esp esn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XMelnn
XMersn esn cke vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset while the tail clock is high
XMersp esp cke vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XMersn
XMerxn exn cke vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears xn, so no decision is carried into the next
XMerxp exp cke vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XMerxn
XMeinp espb esp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1:1 trip near 0.84 V, above the common rise of sn and sp, and narrow to keep the load on sp small
XMeinn espb esp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same
XMeimp esnb esn vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ mirror of XMeinp
XMeimn esnb esn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ mirror of XMeinn
XMeap1 eq espb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND latch, holds the decision through the reset half
XMeap2 eq eqb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
XMean1 eq espb ean vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
XMean2 ean eqb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
XMebp1 eqb esnb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of XMeap1
XMebp2 eqb eq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of XMeap2
XMebn1 eqb esnb ebn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of XMean1
XMebn2 ebn eq vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of XMean2
Cwetail etail vss 1f $ wire estimate
Cwesn esn vss 1f $ wire estimate
Cwesp esp vss 1f $ wire estimate
Cweq eq vss 1f $ wire estimate
Cweqb eqb vss 1f $ wire estimate

* early output, with an equal load on the other latch node
XMeon early eqb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the logic's synchroniser input
XMeop early eqb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet
XMedn eqd eq vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balances the latch load
XMedp eqd eq vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ balances the latch load
Cwearly early vss 2f $ wire estimate

* late sampler, a PMOS StrongARM with a NAND latch as in the slicer
XMltail ltail ckl vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the early sampler
XMlin lxn tbuf ltail vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as the early sampler
XMlref lxp ref ltail vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches the tap input
XMllpn lsn lsp lxn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the early sampler
XMllpp lsp lsn lxp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the early sampler
XMllnn lsn lsp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the early sampler
XMllnp lsp lsn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the early sampler
XMlrsn lsn ckl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the early sampler
XMlrsp lsp ckl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the early sampler
XMlrxn lxn ckl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the early sampler
XMlrxp lxp ckl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the early sampler
XMlinp lspb lsp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the early sampler
XMlinn lspb lsp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the early sampler
XMlimp lsnb lsn vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the early sampler
XMlimn lsnb lsn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the early sampler
XMlap1 lq lspb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the early sampler
XMlap2 lq lqb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the early sampler
XMlan1 lq lspb lan vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the early sampler
XMlan2 lan lqb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the early sampler
XMlbp1 lqb lsnb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the early sampler
XMlbp2 lqb lq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the early sampler
XMlbn1 lqb lsnb lbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the early sampler
XMlbn2 lbn lq vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the early sampler
Cwltail ltail vss 1f $ wire estimate
Cwlsn lsn vss 1f $ wire estimate
Cwlsp lsp vss 1f $ wire estimate
Cwlq lq vss 1f $ wire estimate
Cwlqb lqb vss 1f $ wire estimate

* late output, with an equal load on the other latch node
XMlon late lqb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the early sampler
XMlop late lqb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the early sampler
XMldn lqd lq vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the early sampler
XMldp lqd lq vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the early sampler
Cwlate late vss 2f $ wire estimate

.ends spd

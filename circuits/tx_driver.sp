* tx_driver
.subckt tx_driver in en0 en1 en2 en3 en4 en5 en6 en7 pad vdd vss

* input buffer
XPI inb in vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ drives both leg buffers, in stays near 4 fF
XNI inb in vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ ratio with XPI trimmed for equal pad rise and fall delay at tt
XPB a inb vdd vdd sky130_fd_pr__pfet_01v8 w=7.0 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ leg-a buffer, 16 gates and 25 fF of wire
XNB a inb vss vss sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ weaker than XPB so the fall delay matches the rise
CwA a vss 25f $ wire estimate

* leg-b buffer
XPL a2 inb vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ half of XPB, so leg b lags leg a by about 60 ps at tt
XNL a2 inb vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ half of XNB, as XPL
CwA2 a2 vss 25f $ wire estimate

* segment 0, two units: segments 0 and 1 alone drive the short route, at about 100 ohm
XPE0 enb0 en0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static enable inverter, minimum
XNE0 enb0 en0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static enable inverter, minimum
XPA0a pg0a a vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=2 $ pg rise turns the pull-up off as fast as XNA/XNN turn it on
XPN0a pg0a en0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds pg high while disabled, static
XNA0a pg0a a sn0a vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 $ pg fall sets the pad rise time together with the leg stagger
XNN0a sn0a en0 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 $ enable in series, at the rail side
XPC0a sp0a enb0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ enable in series, at the rail side
XPD0a ng0a a sp0a vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ ng rise, the unterminated short route falls only through the NMOS
XNC0a ng0a a vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=2 $ fast ng fall, pull-down off before the pull-up turns on
XND0a ng0a enb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds ng low while disabled, static
XPO0a xp0a pg0a vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 m=10 $ about 200 ohm at tt, half of the 400 ohm leg of two units
XNO0a xn0a ng0a vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 m=6 $ about 125 ohm at tt, a third of the leg so the NMOS stays linear
XRP0a xp0a pad sky130_fd_pr__res_generic_po w=1.5 l=9.7 r=76 m=2 $ two unit resistors, each 324 ohm body plus two heads of 4 contacts at 152 ohm
XRN0a xn0a pad sky130_fd_pr__res_generic_po w=1.5 l=13.3 r=76 m=2 $ two unit resistors, each 444 ohm body plus the same 76 ohm of heads
CwP0a pg0a vss 2f $ wire estimate
CwN0a ng0a vss 2f $ wire estimate
* leg b, as leg a but driven from a2
XPA0b pg0b a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=2
XPN0b pg0b en0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA0b pg0b a2 sn0b vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XNN0b sn0b en0 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XPC0b sp0b enb0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
XPD0b ng0b a2 sp0b vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
XNC0b ng0b a2 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=2
XND0b ng0b enb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPO0b xp0b pg0b vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 m=10
XNO0b xn0b ng0b vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 m=6
XRP0b xp0b pad sky130_fd_pr__res_generic_po w=1.5 l=9.7 r=76 m=2
XRN0b xn0b pad sky130_fd_pr__res_generic_po w=1.5 l=13.3 r=76 m=2
CwP0b pg0b vss 2f $ wire estimate
CwN0b ng0b vss 2f $ wire estimate

* segment 1, sizes as segment 0
XPE1 enb1 en1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNE1 enb1 en1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA1a pg1a a vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=2
XPN1a pg1a en1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA1a pg1a a sn1a vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XNN1a sn1a en1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XPC1a sp1a enb1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
XPD1a ng1a a sp1a vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
XNC1a ng1a a vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=2
XND1a ng1a enb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPO1a xp1a pg1a vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 m=10
XNO1a xn1a ng1a vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 m=6
XRP1a xp1a pad sky130_fd_pr__res_generic_po w=1.5 l=9.7 r=76 m=2
XRN1a xn1a pad sky130_fd_pr__res_generic_po w=1.5 l=13.3 r=76 m=2
CwP1a pg1a vss 2f $ wire estimate
CwN1a ng1a vss 2f $ wire estimate
XPA1b pg1b a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=2
XPN1b pg1b en1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA1b pg1b a2 sn1b vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XNN1b sn1b en1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XPC1b sp1b enb1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
XPD1b ng1b a2 sp1b vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
XNC1b ng1b a2 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=2
XND1b ng1b enb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPO1b xp1b pg1b vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 m=10
XNO1b xn1b ng1b vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 m=6
XRP1b xp1b pad sky130_fd_pr__res_generic_po w=1.5 l=9.7 r=76 m=2
XRN1b xn1b pad sky130_fd_pr__res_generic_po w=1.5 l=13.3 r=76 m=2
CwP1b pg1b vss 2f $ wire estimate
CwN1b ng1b vss 2f $ wire estimate

* segment 2, two thirds of a unit, so that all eight segments make 50 ohm
XPE2 enb2 en2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNE2 enb2 en2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA2a pg2a a vdd vdd sky130_fd_pr__pfet_01v8 w=1.07 l=0.15 ad=0.3103 as=0.3103 pd=2.72 ps=2.72 $ two thirds of segment 0's unit, as every device below
XPN2a pg2a en2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA2a pg2a a sn2a vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
XNN2a sn2a en2 vss vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
XPC2a sp2a enb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.33 l=0.15 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
XPD2a ng2a a sp2a vdd sky130_fd_pr__pfet_01v8 w=1.33 l=0.15 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
XNC2a ng2a a vss vss sky130_fd_pr__nfet_01v8 w=0.53 l=0.15 ad=0.1537 as=0.1537 pd=1.64 ps=1.64
XND2a ng2a enb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPO2a xp2a pg2a vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 m=5 $ about 600 ohm at tt, half of the 1200 ohm leg
XNO2a xn2a ng2a vss vss sky130_fd_pr__nfet_01v8 w=0.83 l=0.15 ad=0.2407 as=0.2407 pd=2.24 ps=2.24 m=3 $ about 375 ohm at tt
XRP2a xp2a pad sky130_fd_pr__res_generic_po w=1.5 l=15.7 r=76 $ 524 ohm body plus 76 ohm of heads
XRN2a xn2a pad sky130_fd_pr__res_generic_po w=1.5 l=22.4 r=76 $ 749 ohm body plus 76 ohm of heads
CwP2a pg2a vss 2f $ wire estimate
CwN2a ng2a vss 2f $ wire estimate
XPA2b pg2b a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.07 l=0.15 ad=0.3103 as=0.3103 pd=2.72 ps=2.72
XPN2b pg2b en2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA2b pg2b a2 sn2b vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
XNN2b sn2b en2 vss vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
XPC2b sp2b enb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.33 l=0.15 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
XPD2b ng2b a2 sp2b vdd sky130_fd_pr__pfet_01v8 w=1.33 l=0.15 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
XNC2b ng2b a2 vss vss sky130_fd_pr__nfet_01v8 w=0.53 l=0.15 ad=0.1537 as=0.1537 pd=1.64 ps=1.64
XND2b ng2b enb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPO2b xp2b pg2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 m=5
XNO2b xn2b ng2b vss vss sky130_fd_pr__nfet_01v8 w=0.83 l=0.15 ad=0.2407 as=0.2407 pd=2.24 ps=2.24 m=3
XRP2b xp2b pad sky130_fd_pr__res_generic_po w=1.5 l=15.7 r=76
XRN2b xn2b pad sky130_fd_pr__res_generic_po w=1.5 l=22.4 r=76
CwP2b pg2b vss 2f $ wire estimate
CwN2b ng2b vss 2f $ wire estimate

* segment 3, sizes as segment 2
XPE3 enb3 en3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNE3 enb3 en3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA3a pg3a a vdd vdd sky130_fd_pr__pfet_01v8 w=1.07 l=0.15 ad=0.3103 as=0.3103 pd=2.72 ps=2.72
XPN3a pg3a en3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA3a pg3a a sn3a vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
XNN3a sn3a en3 vss vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
XPC3a sp3a enb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.33 l=0.15 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
XPD3a ng3a a sp3a vdd sky130_fd_pr__pfet_01v8 w=1.33 l=0.15 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
XNC3a ng3a a vss vss sky130_fd_pr__nfet_01v8 w=0.53 l=0.15 ad=0.1537 as=0.1537 pd=1.64 ps=1.64
XND3a ng3a enb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPO3a xp3a pg3a vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 m=5
XNO3a xn3a ng3a vss vss sky130_fd_pr__nfet_01v8 w=0.83 l=0.15 ad=0.2407 as=0.2407 pd=2.24 ps=2.24 m=3
XRP3a xp3a pad sky130_fd_pr__res_generic_po w=1.5 l=15.7 r=76
XRN3a xn3a pad sky130_fd_pr__res_generic_po w=1.5 l=22.4 r=76
CwP3a pg3a vss 2f $ wire estimate
CwN3a ng3a vss 2f $ wire estimate
XPA3b pg3b a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.07 l=0.15 ad=0.3103 as=0.3103 pd=2.72 ps=2.72
XPN3b pg3b en3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA3b pg3b a2 sn3b vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
XNN3b sn3b en3 vss vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
XPC3b sp3b enb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.33 l=0.15 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
XPD3b ng3b a2 sp3b vdd sky130_fd_pr__pfet_01v8 w=1.33 l=0.15 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
XNC3b ng3b a2 vss vss sky130_fd_pr__nfet_01v8 w=0.53 l=0.15 ad=0.1537 as=0.1537 pd=1.64 ps=1.64
XND3b ng3b enb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPO3b xp3b pg3b vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 m=5
XNO3b xn3b ng3b vss vss sky130_fd_pr__nfet_01v8 w=0.83 l=0.15 ad=0.2407 as=0.2407 pd=2.24 ps=2.24 m=3
XRP3b xp3b pad sky130_fd_pr__res_generic_po w=1.5 l=15.7 r=76
XRN3b xn3b pad sky130_fd_pr__res_generic_po w=1.5 l=22.4 r=76
CwP3b pg3b vss 2f $ wire estimate
CwN3b ng3b vss 2f $ wire estimate

* segment 4, sizes as segment 2
XPE4 enb4 en4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNE4 enb4 en4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA4a pg4a a vdd vdd sky130_fd_pr__pfet_01v8 w=1.07 l=0.15 ad=0.3103 as=0.3103 pd=2.72 ps=2.72
XPN4a pg4a en4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA4a pg4a a sn4a vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
XNN4a sn4a en4 vss vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
XPC4a sp4a enb4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.33 l=0.15 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
XPD4a ng4a a sp4a vdd sky130_fd_pr__pfet_01v8 w=1.33 l=0.15 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
XNC4a ng4a a vss vss sky130_fd_pr__nfet_01v8 w=0.53 l=0.15 ad=0.1537 as=0.1537 pd=1.64 ps=1.64
XND4a ng4a enb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPO4a xp4a pg4a vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 m=5
XNO4a xn4a ng4a vss vss sky130_fd_pr__nfet_01v8 w=0.83 l=0.15 ad=0.2407 as=0.2407 pd=2.24 ps=2.24 m=3
XRP4a xp4a pad sky130_fd_pr__res_generic_po w=1.5 l=15.7 r=76
XRN4a xn4a pad sky130_fd_pr__res_generic_po w=1.5 l=22.4 r=76
CwP4a pg4a vss 2f $ wire estimate
CwN4a ng4a vss 2f $ wire estimate
XPA4b pg4b a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.07 l=0.15 ad=0.3103 as=0.3103 pd=2.72 ps=2.72
XPN4b pg4b en4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA4b pg4b a2 sn4b vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
XNN4b sn4b en4 vss vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
XPC4b sp4b enb4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.33 l=0.15 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
XPD4b ng4b a2 sp4b vdd sky130_fd_pr__pfet_01v8 w=1.33 l=0.15 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
XNC4b ng4b a2 vss vss sky130_fd_pr__nfet_01v8 w=0.53 l=0.15 ad=0.1537 as=0.1537 pd=1.64 ps=1.64
XND4b ng4b enb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPO4b xp4b pg4b vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 m=5
XNO4b xn4b ng4b vss vss sky130_fd_pr__nfet_01v8 w=0.83 l=0.15 ad=0.2407 as=0.2407 pd=2.24 ps=2.24 m=3
XRP4b xp4b pad sky130_fd_pr__res_generic_po w=1.5 l=15.7 r=76
XRN4b xn4b pad sky130_fd_pr__res_generic_po w=1.5 l=22.4 r=76
CwP4b pg4b vss 2f $ wire estimate
CwN4b ng4b vss 2f $ wire estimate

* segment 5, sizes as segment 2
XPE5 enb5 en5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNE5 enb5 en5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA5a pg5a a vdd vdd sky130_fd_pr__pfet_01v8 w=1.07 l=0.15 ad=0.3103 as=0.3103 pd=2.72 ps=2.72
XPN5a pg5a en5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA5a pg5a a sn5a vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
XNN5a sn5a en5 vss vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
XPC5a sp5a enb5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.33 l=0.15 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
XPD5a ng5a a sp5a vdd sky130_fd_pr__pfet_01v8 w=1.33 l=0.15 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
XNC5a ng5a a vss vss sky130_fd_pr__nfet_01v8 w=0.53 l=0.15 ad=0.1537 as=0.1537 pd=1.64 ps=1.64
XND5a ng5a enb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPO5a xp5a pg5a vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 m=5
XNO5a xn5a ng5a vss vss sky130_fd_pr__nfet_01v8 w=0.83 l=0.15 ad=0.2407 as=0.2407 pd=2.24 ps=2.24 m=3
XRP5a xp5a pad sky130_fd_pr__res_generic_po w=1.5 l=15.7 r=76
XRN5a xn5a pad sky130_fd_pr__res_generic_po w=1.5 l=22.4 r=76
CwP5a pg5a vss 2f $ wire estimate
CwN5a ng5a vss 2f $ wire estimate
XPA5b pg5b a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.07 l=0.15 ad=0.3103 as=0.3103 pd=2.72 ps=2.72
XPN5b pg5b en5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA5b pg5b a2 sn5b vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
XNN5b sn5b en5 vss vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
XPC5b sp5b enb5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.33 l=0.15 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
XPD5b ng5b a2 sp5b vdd sky130_fd_pr__pfet_01v8 w=1.33 l=0.15 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
XNC5b ng5b a2 vss vss sky130_fd_pr__nfet_01v8 w=0.53 l=0.15 ad=0.1537 as=0.1537 pd=1.64 ps=1.64
XND5b ng5b enb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPO5b xp5b pg5b vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 m=5
XNO5b xn5b ng5b vss vss sky130_fd_pr__nfet_01v8 w=0.83 l=0.15 ad=0.2407 as=0.2407 pd=2.24 ps=2.24 m=3
XRP5b xp5b pad sky130_fd_pr__res_generic_po w=1.5 l=15.7 r=76
XRN5b xn5b pad sky130_fd_pr__res_generic_po w=1.5 l=22.4 r=76
CwP5b pg5b vss 2f $ wire estimate
CwN5b ng5b vss 2f $ wire estimate

* segment 6, sizes as segment 2
XPE6 enb6 en6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNE6 enb6 en6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA6a pg6a a vdd vdd sky130_fd_pr__pfet_01v8 w=1.07 l=0.15 ad=0.3103 as=0.3103 pd=2.72 ps=2.72
XPN6a pg6a en6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA6a pg6a a sn6a vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
XNN6a sn6a en6 vss vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
XPC6a sp6a enb6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.33 l=0.15 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
XPD6a ng6a a sp6a vdd sky130_fd_pr__pfet_01v8 w=1.33 l=0.15 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
XNC6a ng6a a vss vss sky130_fd_pr__nfet_01v8 w=0.53 l=0.15 ad=0.1537 as=0.1537 pd=1.64 ps=1.64
XND6a ng6a enb6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPO6a xp6a pg6a vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 m=5
XNO6a xn6a ng6a vss vss sky130_fd_pr__nfet_01v8 w=0.83 l=0.15 ad=0.2407 as=0.2407 pd=2.24 ps=2.24 m=3
XRP6a xp6a pad sky130_fd_pr__res_generic_po w=1.5 l=15.7 r=76
XRN6a xn6a pad sky130_fd_pr__res_generic_po w=1.5 l=22.4 r=76
CwP6a pg6a vss 2f $ wire estimate
CwN6a ng6a vss 2f $ wire estimate
XPA6b pg6b a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.07 l=0.15 ad=0.3103 as=0.3103 pd=2.72 ps=2.72
XPN6b pg6b en6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA6b pg6b a2 sn6b vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
XNN6b sn6b en6 vss vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
XPC6b sp6b enb6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.33 l=0.15 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
XPD6b ng6b a2 sp6b vdd sky130_fd_pr__pfet_01v8 w=1.33 l=0.15 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
XNC6b ng6b a2 vss vss sky130_fd_pr__nfet_01v8 w=0.53 l=0.15 ad=0.1537 as=0.1537 pd=1.64 ps=1.64
XND6b ng6b enb6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPO6b xp6b pg6b vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 m=5
XNO6b xn6b ng6b vss vss sky130_fd_pr__nfet_01v8 w=0.83 l=0.15 ad=0.2407 as=0.2407 pd=2.24 ps=2.24 m=3
XRP6b xp6b pad sky130_fd_pr__res_generic_po w=1.5 l=15.7 r=76
XRN6b xn6b pad sky130_fd_pr__res_generic_po w=1.5 l=22.4 r=76
CwP6b pg6b vss 2f $ wire estimate
CwN6b ng6b vss 2f $ wire estimate

* segment 7, sizes as segment 2
XPE7 enb7 en7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNE7 enb7 en7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA7a pg7a a vdd vdd sky130_fd_pr__pfet_01v8 w=1.07 l=0.15 ad=0.3103 as=0.3103 pd=2.72 ps=2.72
XPN7a pg7a en7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA7a pg7a a sn7a vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
XNN7a sn7a en7 vss vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
XPC7a sp7a enb7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.33 l=0.15 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
XPD7a ng7a a sp7a vdd sky130_fd_pr__pfet_01v8 w=1.33 l=0.15 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
XNC7a ng7a a vss vss sky130_fd_pr__nfet_01v8 w=0.53 l=0.15 ad=0.1537 as=0.1537 pd=1.64 ps=1.64
XND7a ng7a enb7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPO7a xp7a pg7a vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 m=5
XNO7a xn7a ng7a vss vss sky130_fd_pr__nfet_01v8 w=0.83 l=0.15 ad=0.2407 as=0.2407 pd=2.24 ps=2.24 m=3
XRP7a xp7a pad sky130_fd_pr__res_generic_po w=1.5 l=15.7 r=76
XRN7a xn7a pad sky130_fd_pr__res_generic_po w=1.5 l=22.4 r=76
CwP7a pg7a vss 2f $ wire estimate
CwN7a ng7a vss 2f $ wire estimate
XPA7b pg7b a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.07 l=0.15 ad=0.3103 as=0.3103 pd=2.72 ps=2.72
XPN7b pg7b en7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA7b pg7b a2 sn7b vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
XNN7b sn7b en7 vss vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
XPC7b sp7b enb7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.33 l=0.15 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
XPD7b ng7b a2 sp7b vdd sky130_fd_pr__pfet_01v8 w=1.33 l=0.15 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
XNC7b ng7b a2 vss vss sky130_fd_pr__nfet_01v8 w=0.53 l=0.15 ad=0.1537 as=0.1537 pd=1.64 ps=1.64
XND7b ng7b enb7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPO7b xp7b pg7b vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 m=5
XNO7b xn7b ng7b vss vss sky130_fd_pr__nfet_01v8 w=0.83 l=0.15 ad=0.2407 as=0.2407 pd=2.24 ps=2.24 m=3
XRP7b xp7b pad sky130_fd_pr__res_generic_po w=1.5 l=15.7 r=76
XRN7b xn7b pad sky130_fd_pr__res_generic_po w=1.5 l=22.4 r=76
CwP7b pg7b vss 2f $ wire estimate
CwN7b ng7b vss 2f $ wire estimate

* pad and ESD clamps, the pair of rx_pad
* The vss clamp's sidewall is folded into its area, as in rx_pad, since ngspice stops on it at 0.1 V of forward bias.
CwPad pad vss 80f $ wire estimate, 60 um pad on met5 plus the route from the eight segments
Xesdn vss pad sky130_fd_pr__diode_pw2nd_05v5_esd area=56.1 perim=0 $ 85.5 um2 junction (9 x 9.5 um) plus 0.9 um2 for its sidewall, about 98 fF at 0.4 V
Xesdp pad vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=127 perim=56 $ 196 um2 junction (14 x 14 um), about 102 fF at 1.4 V reverse
.ends tx_driver

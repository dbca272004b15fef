* spd_dummy
.subckt spd_dummy tap vdd vss

* tap buffer of the spd, with its second stage as the first one's load
XMb1n tb tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMb1n of spd
XMb1p tb tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMb1p of spd
XMb2n tbuf tb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMb2n of spd
XMb2p tbuf tb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as XMb2p of spd
Cwtap tap vss 0.5f $ wire estimate, as in spd
Cwtb tb vss 0.5f $ wire estimate, as in spd

.ends spd_dummy

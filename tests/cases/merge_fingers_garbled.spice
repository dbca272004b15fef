* pair, extracted by Magic
.subckt pair in out bias vdd vss
X0 tail bias vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.2 ps=2.4 w=1 l=0.3
X1 out in tail vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=0,15
Cw0 out vss 1.5e-15
.ends pair

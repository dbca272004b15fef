* pair, extracted by Magic
.subckt pair in out bias vdd vss
X0 tail bias vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.2 ps=2.4 w=1 l=0.3
X1 out in tail vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=0.15
X2 vss bias tail vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=3.6 as=0.5 ps=6
+ w=1 l=0.3
X3 tail bias vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.5
X4 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.15
X5 vdd in out vdd sky130_fd_pr__pfet_01v8 ad=0.33 pd=2.33 as=0.62 ps=4.62 w=4 l=0.15
Cw0 out vss 1.5e-15
Cw1 tail out 2e-16
Cw2 vss out 5e-16
Cw3 in out 0.25f
.ends pair

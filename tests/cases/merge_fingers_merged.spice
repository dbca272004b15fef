* pair, merged
.subckt pair in out bias vdd vss
X0 out in tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
X1 tail bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.3 as=0.25 pd=3.6 ps=3 m=2
X2 tail bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.145 as=0.145 pd=1.29 ps=1.29 m=1
X3 out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.6 as=0.455 pd=4.6 ps=3.455 m=2
C0 in out 2.5e-16
C1 out tail 2e-16
C2 out vss 2e-15
.ends pair

* ilo_ring stand-in
* Phases are the injection delayed by eighths of 1.6667 ns, not an oscillator.
.subckt ilo_ring injp injn ibias p0 p1 p2 p3 p4 p5 p6 p7 vdd vss
Rbias vdd ibias 10k
Bsrc0 src0 vss V = 2 * V(injp)
Rsrc0 src0 line0 50
T0 line0 vss d0 vss Z0=50 TD=1.000000e-10
Rd0 d0 vss 50
Bp0 p0 vss V = V(d0)
Bp4 p4 vss V = V(vdd) - V(d0)
Bsrc1 src1 vss V = 2 * V(injp)
Rsrc1 src1 line1 50
T1 line1 vss d1 vss Z0=50 TD=3.083333e-10
Rd1 d1 vss 50
Bp1 p1 vss V = V(d1)
Bp5 p5 vss V = V(vdd) - V(d1)
Bsrc2 src2 vss V = 2 * V(injp)
Rsrc2 src2 line2 50
T2 line2 vss d2 vss Z0=50 TD=5.166667e-10
Rd2 d2 vss 50
Bp2 p2 vss V = V(d2)
Bp6 p6 vss V = V(vdd) - V(d2)
Bsrc3 src3 vss V = 2 * V(injp)
Rsrc3 src3 line3 50
T3 line3 vss d3 vss Z0=50 TD=7.250000e-10
Rd3 d3 vss 50
Bp3 p3 vss V = V(d3)
Bp7 p7 vss V = V(vdd) - V(d3)
.ends ilo_ring

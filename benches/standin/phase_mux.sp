* phase_mux stand-in
.subckt phase_mux p0 p1 p2 p3 p4 p5 p6 p7 s0 s1 s2 clk clkb vdd vss
Bclk rawc vss V = V(p0) * (V(s0) <= V(vdd) / 2)*(V(s1) <= V(vdd) / 2)*(V(s2) <= V(vdd) / 2) +
+ V(p1) * (V(s0) > V(vdd) / 2)*(V(s1) <= V(vdd) / 2)*(V(s2) <= V(vdd) / 2) +
+ V(p2) * (V(s0) <= V(vdd) / 2)*(V(s1) > V(vdd) / 2)*(V(s2) <= V(vdd) / 2) +
+ V(p3) * (V(s0) > V(vdd) / 2)*(V(s1) > V(vdd) / 2)*(V(s2) <= V(vdd) / 2) +
+ V(p4) * (V(s0) <= V(vdd) / 2)*(V(s1) <= V(vdd) / 2)*(V(s2) > V(vdd) / 2) +
+ V(p5) * (V(s0) > V(vdd) / 2)*(V(s1) <= V(vdd) / 2)*(V(s2) > V(vdd) / 2) +
+ V(p6) * (V(s0) <= V(vdd) / 2)*(V(s1) > V(vdd) / 2)*(V(s2) > V(vdd) / 2) +
+ V(p7) * (V(s0) > V(vdd) / 2)*(V(s1) > V(vdd) / 2)*(V(s2) > V(vdd) / 2)
Bclkb rawb vss V = V(p4) * (V(s0) <= V(vdd) / 2)*(V(s1) <= V(vdd) / 2)*(V(s2) <= V(vdd) / 2) +
+ V(p5) * (V(s0) > V(vdd) / 2)*(V(s1) <= V(vdd) / 2)*(V(s2) <= V(vdd) / 2) +
+ V(p6) * (V(s0) <= V(vdd) / 2)*(V(s1) > V(vdd) / 2)*(V(s2) <= V(vdd) / 2) +
+ V(p7) * (V(s0) > V(vdd) / 2)*(V(s1) > V(vdd) / 2)*(V(s2) <= V(vdd) / 2) +
+ V(p0) * (V(s0) <= V(vdd) / 2)*(V(s1) <= V(vdd) / 2)*(V(s2) > V(vdd) / 2) +
+ V(p1) * (V(s0) > V(vdd) / 2)*(V(s1) <= V(vdd) / 2)*(V(s2) > V(vdd) / 2) +
+ V(p2) * (V(s0) <= V(vdd) / 2)*(V(s1) > V(vdd) / 2)*(V(s2) > V(vdd) / 2) +
+ V(p3) * (V(s0) > V(vdd) / 2)*(V(s1) > V(vdd) / 2)*(V(s2) > V(vdd) / 2)
Rc rawc clk 20
Rb rawb clkb 20
.ends phase_mux

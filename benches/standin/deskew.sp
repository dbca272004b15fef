* deskew stand-in
* Delay is set by an RC whose resistance follows the code, 10.5 ps a step.
.subckt deskew in inb c0 c1 c2 c3 c4 c5 c6 out outb vdd vss
Bcode code vss V = (V(c0) > V(vdd) / 2) + 2 * (V(c1) > V(vdd) / 2) + 4 * (V(c2) > V(vdd) / 2)
+ + 8 * (V(c3) > V(vdd) / 2) + 16 * (V(c4) > V(vdd) / 2) + 32 * (V(c5) > V(vdd) / 2)
+ + 64 * (V(c6) > V(vdd) / 2)
Bchg x vss I = (V(x) - V(in)) / (435 + 152 * V(code))
Cx x vss 100f
Bchgb xb vss I = (V(xb) - V(inb)) / (435 + 152 * V(code))
Cxb xb vss 100f
Bout out vss V = V(vdd) / 2 * (1 + tanh(30 * (V(x) - V(vdd) / 2)))
Boutb outb vss V = V(vdd) / 2 * (1 + tanh(30 * (V(xb) - V(vdd) / 2)))
.ends deskew

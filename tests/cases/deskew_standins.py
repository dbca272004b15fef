"""Stand-in cells with known delays for the deskew bench"""

# phase_mux stand-in: clk and clkb follow p0 and p4 through 100 ohm
PHASE_MUX = """.subckt phase_mux p0 p1 p2 p3 p4 p5 p6 p7 s0 s1 s2 clk clkb vdd vss
rclk p0 clk 100
rclkb p4 clkb 100
.ends phase_mux
"""

# slicer stand-in: 10 fF on the clock pin
SLICER = """.subckt slicer in ref clk outp outn vdd vss
cclk clk vss 10f
.ends slicer
"""


def deskew(thr_out, thr_outb):
    """Deskew stand-in: while its input is high (a smooth switch around half the supply) a node ramps at 1 V/ns from zero, and the output
    rises, through a 10 ps RC that adds the same delay at every code, when the ramp crosses a code-dependent threshold, so the delay in ns equals the
    threshold in volts. The ramp is clamped at 3 V so it resets within half a period. thr_out and thr_outb are ngspice expressions of the code value."""
    return f""".subckt deskew in inb c0 c1 c2 c3 c4 c5 c6 out outb vdd vss
bcode code vss v = (v(c0)+2*v(c1)+4*v(c2)+8*v(c3)+16*v(c4)+32*v(c5)+64*v(c6))/v(vdd)
bramp vss x i = 1m*(0.5+0.5*tanh(20*(v(in)-v(vdd)/2))) - (0.5-0.5*tanh(20*(v(in)-v(vdd)/2)))*v(x)/100
bclamp x vss i = v(x) > 3 ? (v(x)-3)/10 : 0
cx x vss 1p
bout y vss v = v(vdd)*(0.5+0.5*tanh(50*(v(x)-({thr_out}))))
ry y out 100
cy out vss 100f
brampb vss xb i = 1m*(0.5+0.5*tanh(20*(v(inb)-v(vdd)/2))) - (0.5-0.5*tanh(20*(v(inb)-v(vdd)/2)))*v(xb)/100
bclampb xb vss i = v(xb) > 3 ? (v(xb)-3)/10 : 0
cxb xb vss 1p
boutb yb vss v = v(vdd)*(0.5+0.5*tanh(50*(v(xb)-({thr_outb}))))
ryb yb outb 100
cyb outb vss 100f
.ends deskew
"""

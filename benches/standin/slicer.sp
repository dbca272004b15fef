* slicer stand-in
.subckt slicer in ref clk outp outn vdd vss
Bdiff diff vss V = V(in) - V(ref)
Bclkn clkn vss V = V(vdd) - V(clk)
Smaster diff master clkn vss sample_switch
Cmaster master vss 10f
Bdecide decide vss V = V(master) > 0 ? V(vdd) : 0
Sslave decide slave clk vss sample_switch
Cslave slave vss 10f
Bp outp vss V = V(slave)
Bn outn vss V = V(vdd) - V(slave)
Cin in vss 10f
.model sample_switch sw vt=0.9 vh=0.01 ron=100 roff=1e12
.ends slicer

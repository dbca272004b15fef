* clk_rx stand-in
.subckt clk_rx inp inn outp outn vdd vss
Bp rawp vss V = V(vdd) / 2 * (1 + tanh(20 * (V(inp) - V(inn))))
Bn rawn vss V = V(vdd) / 2 * (1 - tanh(20 * (V(inp) - V(inn))))
Rp rawp outp 200
Cp outp vss 20f
Rn rawn outn 200
Cn outn vss 20f
.ends clk_rx

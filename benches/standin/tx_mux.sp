* tx_mux stand-in
.subckt tx_mux d_even d_odd clk clkb out vdd vss
Seven d_even even_q clkb vss latch_switch
Ceven even_q vss 5f
Sodd d_odd odd_q clk vss latch_switch
Codd odd_q vss 5f
Bsel sel vss V = V(clk) > V(vdd) / 2 ? V(even_q) : V(odd_q)
Rout sel out 200
Cout out vss 20f
.model latch_switch sw vt=0.9 vh=0.01 ron=200 roff=1e12
.ends tx_mux

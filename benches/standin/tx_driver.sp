* tx_driver stand-in
.subckt tx_driver in en0 en1 en2 en3 en4 en5 en6 en7 pad vdd vss
Rslew in slow 1k
Cslew slow vss 60f
Benabled count vss V = (V(en0) > 0.9) + (V(en1) > 0.9) + (V(en2) > 0.9) + (V(en3) > 0.9)
+ + (V(en4) > 0.9) + (V(en5) > 0.9) + (V(en6) > 0.9) + (V(en7) > 0.9)
Bup vdd pad I = (V(slow) > V(vdd) / 2) * (V(vdd) - V(pad)) * V(count) / 400
Bdown pad vss I = (V(slow) <= V(vdd) / 2) * V(pad) * V(count) / 400
Cpad pad vss 300f
.ends tx_driver

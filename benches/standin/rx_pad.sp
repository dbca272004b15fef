* rx_pad stand-in
.subckt rx_pad pad term_en out vdd vss
Cesd pad vss 200f
Bterm pad vss I = V(pad) / 50 * (V(term_en) > V(vdd) / 2)
Rout pad out 5
.ends rx_pad

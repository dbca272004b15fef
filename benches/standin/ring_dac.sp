* ring_dac stand-in
.subckt ring_dac c0 c1 c2 c3 c4 c5 c6 c7 ibias vdd vss
Rsink ibias vss 100k
.ends ring_dac

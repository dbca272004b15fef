Ramp of known crossing

* ramp from 1 to 3 ns, which crosses 0.5 V at 2 ns
Vramp a 0 PWL(0 0 1n 0 3n 1)
Rload a 0 1k
.end

Failed measures of every form

* one pulse, high from 2 to 5 ns, in a 10 ns run
Vpulse a 0 PWL(0 0 1n 0 2n 1 5n 1 6n 0)
Rload a 0 1k

* a deck measure whose edge never comes
.meas tran deck_when when v(a)=0.5 rise=2

.control
set num_threads=1
tran 10p 10n

* one measure that holds, at 1.5 ns
meas tran good when v(a)=0.5 rise=1

* measures that fail, one of each form
meas tran late_when when v(a)=0.5 rise=2
meas tran high_when when v(a)=2 rise=1
meas tran late_targ trig v(a) val=0.5 rise=1 targ v(a) val=0.5 rise=3
meas tran late_trig trig v(a) val=0.5 fall=2 targ v(a) val=0.5 fall=1
meas tran late_find find v(a) at=20n
meas tran late_delay when v(a)=0.5 cross=1 td=12n
meas tran no_node find v(nonode) at=3n
meas tran no_node_min min v(nonode) from=1n to=2n
meas tran no_function foo v(a)
.endc
.end

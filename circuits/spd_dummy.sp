* spd_dummy
.subckt spd_dummy tap vdd vss

* tap load of the spd samplers
* Drain and source sit on vdd, where the spd input's source (the tail) sits while it samples.
XMein vdd tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMein of spd
XMlin vdd tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMlin of spd
Cwtap tap vss 1f $ wire estimate, the spur to the samplers

.ends spd_dummy

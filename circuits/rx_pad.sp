* rx_pad
.subckt rx_pad pad term_en out vdd vss

* bond pad and its route to the clamps
Cwpad pad vss 40f $ wire estimate, 60 um pad on met5 plus route

* ESD clamps, about 200 fF together at 0.4 V
* The kit's ESD diode cells: each holds a 1.1 ohm series resistor and a junction with no inner
* series resistance, and multiplies its area by 1.54, so the areas below are the drawn junction
* over 1.54. The plain pw2nd/pd2nw diodes carry picoohm series resistance, which cost the lane
* twelve Newton iterations a time point and stopped unterminated pads on "timestep too small".
* ngspice cannot take the pw2nd sidewall junction (php 0.2 V) through 0.1 V of forward bias, where
* its depletion charge changes form, so a pad undershoot to -0.1 V stopped the lane on "timestep too
* small". Its 1.3 fF of sidewall is folded into the area instead, with the perimeter set to zero.
Xesdn vss pad sky130_fd_pr__diode_pw2nd_05v5_esd area=56.1 perim=0 $ 85.5 um2 junction (9 x 9.5 um) plus 0.9 um2 for its 37 um sidewall, about 98 fF at 0.4 V
Xesdp pad vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=127 perim=56 $ 196 um2 junction (14 x 14 um), about 102 fF at 1.4 V reverse

* termination to vss, 50 ohm at tt with the pad near 0.4 V
Xrterm pad term sky130_fd_pr__res_generic_po w=12 l=10.1 r=4.5 $ 12 um wide for 15 mA, body 40.8 ohm, r is the two heads of 2 x 34 licons
XMterm term term_en vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86 $ 4.9 ohm at tt, so the poly sets most of the value; 32 fingers share drains to keep the unterminated pad light
Cwterm term vss 5f $ wire estimate

* series resistor to the slicers
Xrout pad out sky130_fd_pr__res_generic_po w=4 l=1.8 r=28 $ about 50 ohm with its single-row heads, isolates the gates from the pad and adds about 1 ps
Cwout out vss 10f $ wire estimate, route to two slicers

.ends rx_pad

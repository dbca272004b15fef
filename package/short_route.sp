* Short package route, 5 mm

* one 0.5 mm section of the five coupled lines
.subckt short_route_section v_a v_b n1_a n1_b n2_a n2_b cp_a cp_b cn_a cn_b

* per-unit-length values, per mm
.param seg = 0.5  ; mm, 10 sections of 3.34 ps each (lossless delay)
.param rdc = 0.8  ; ohm/mm, 4 ohm at dc over 5 mm
.param z0 = 35  ; ohm above the skin corners, the line that the short lane's driver was set on
.param er_eff = 4  ; effective permittivity
.param light_speed = 2.99792458e11  ; mm/s, in vacuum
.param lext = {z0*sqrt(er_eff)/light_speed}  ; H/mm, external inductance
.param c11 = {sqrt(er_eff)/(z0*light_speed)}  ; F/mm, self capacitance

* Only the external inductance couples, and at 600 MHz the skin cells add 0.72 nH/mm of
* uncoupled internal inductance to its 0.23 nH/mm. With kl at kc or above, the far-end
* crosstalk stays below -31 dB, so the near end is the worse and sets kc.
* scripts/fit_routes.py fits kc and the skin onset together on the route bench's deck.
.param kc = 0.2738  ; Cm/C11 per neighbour, fitted to -29.5 dB near-end crosstalk at 600 MHz
.param kl = {1.1*kc}  ; Lm/L per neighbour, 10% above kc, since no line couples less by inductance

* skin cells, fitted to rdc*sqrt(1 + f/39.4 MHz) within 5% from 1 MHz to 30 GHz
* the onset at 39.4 MHz sets 1.3 dB insertion loss at 600 MHz
.param rs1 = 0.3521  ; ohm/mm, resistance added above fc1
.param rs2 = 1.6365  ; ohm/mm, resistance added above fc2
.param rs3 = 5.8953  ; ohm/mm, resistance added above fc3
.param rs4 = 19.5171  ; ohm/mm, resistance added above fc4
.param fc1 = 20meg  ; Hz, cell corners one decade apart
.param fc2 = 200meg  ; Hz, cell corners one decade apart
.param fc3 = 2g  ; Hz, cell corners one decade apart
.param fc4 = 20g  ; Hz, cell corners one decade apart

* dielectric, one Debye relaxation
.param tand = 0.02  ; loss tangent at its peak, fd
.param fd = 2g  ; Hz, relaxation frequency

* derived
.param twopi = 6.2831853
.param cm = {kc*c11}  ; F/mm, coupling capacitance per neighbour
.param cd = {2*tand*c11}  ; F/mm, gives the peak tand at fd
.param rd = {1/(twopi*fd*cd)}  ; ohm*mm, places the relaxation at fd

* victim
Rv0 v_a v_s1 {rdc*seg}  ; dc resistance
Rv1 v_s1 v_s2 {rs1*seg}  ; skin cell 1, high-frequency resistance
Lv1 v_s1 v_s2 {rs1*seg/(twopi*fc1)}  ; skin cell 1, internal inductance below fc1
Rv2 v_s2 v_s3 {rs2*seg}  ; skin cell 2, high-frequency resistance
Lv2 v_s2 v_s3 {rs2*seg/(twopi*fc2)}  ; skin cell 2, internal inductance below fc2
Rv3 v_s3 v_s4 {rs3*seg}  ; skin cell 3, high-frequency resistance
Lv3 v_s3 v_s4 {rs3*seg/(twopi*fc3)}  ; skin cell 3, internal inductance below fc3
Rv4 v_s4 v_l {rs4*seg}  ; skin cell 4, high-frequency resistance
Lv4 v_s4 v_l {rs4*seg/(twopi*fc4)}  ; skin cell 4, internal inductance below fc4
Lv v_l v_b {lext*seg}  ; external inductance
Cv v_b 0 {(c11-2*cm)*seg}  ; self capacitance less both couplings
Rvd v_b v_d {rd/seg}  ; dielectric branch, loss
Cvd v_d 0 {cd*seg}  ; dielectric branch, relaxing capacitance

* neighbour 1
Rn10 n1_a n1_s1 {rdc*seg}  ; dc resistance
Rn11 n1_s1 n1_s2 {rs1*seg}  ; skin cell 1, high-frequency resistance
Ln11 n1_s1 n1_s2 {rs1*seg/(twopi*fc1)}  ; skin cell 1, internal inductance below fc1
Rn12 n1_s2 n1_s3 {rs2*seg}  ; skin cell 2, high-frequency resistance
Ln12 n1_s2 n1_s3 {rs2*seg/(twopi*fc2)}  ; skin cell 2, internal inductance below fc2
Rn13 n1_s3 n1_s4 {rs3*seg}  ; skin cell 3, high-frequency resistance
Ln13 n1_s3 n1_s4 {rs3*seg/(twopi*fc3)}  ; skin cell 3, internal inductance below fc3
Rn14 n1_s4 n1_l {rs4*seg}  ; skin cell 4, high-frequency resistance
Ln14 n1_s4 n1_l {rs4*seg/(twopi*fc4)}  ; skin cell 4, internal inductance below fc4
Ln1 n1_l n1_b {lext*seg}  ; external inductance
Cn1 n1_b 0 {(c11-cm)*seg}  ; outer lane quiet, its coupling taken to ground
Rn1d n1_b n1_d {rd/seg}  ; dielectric branch, loss
Cn1d n1_d 0 {cd*seg}  ; dielectric branch, relaxing capacitance

* neighbour 2
Rn20 n2_a n2_s1 {rdc*seg}  ; dc resistance
Rn21 n2_s1 n2_s2 {rs1*seg}  ; skin cell 1, high-frequency resistance
Ln21 n2_s1 n2_s2 {rs1*seg/(twopi*fc1)}  ; skin cell 1, internal inductance below fc1
Rn22 n2_s2 n2_s3 {rs2*seg}  ; skin cell 2, high-frequency resistance
Ln22 n2_s2 n2_s3 {rs2*seg/(twopi*fc2)}  ; skin cell 2, internal inductance below fc2
Rn23 n2_s3 n2_s4 {rs3*seg}  ; skin cell 3, high-frequency resistance
Ln23 n2_s3 n2_s4 {rs3*seg/(twopi*fc3)}  ; skin cell 3, internal inductance below fc3
Rn24 n2_s4 n2_l {rs4*seg}  ; skin cell 4, high-frequency resistance
Ln24 n2_s4 n2_l {rs4*seg/(twopi*fc4)}  ; skin cell 4, internal inductance below fc4
Ln2 n2_l n2_b {lext*seg}  ; external inductance
Cn2 n2_b 0 {(c11-cm)*seg}  ; outer lane quiet, its coupling taken to ground
Rn2d n2_b n2_d {rd/seg}  ; dielectric branch, loss
Cn2d n2_d 0 {cd*seg}  ; dielectric branch, relaxing capacitance

* clock true
Rcp0 cp_a cp_s1 {rdc*seg}  ; dc resistance
Rcp1 cp_s1 cp_s2 {rs1*seg}  ; skin cell 1, high-frequency resistance
Lcp1 cp_s1 cp_s2 {rs1*seg/(twopi*fc1)}  ; skin cell 1, internal inductance below fc1
Rcp2 cp_s2 cp_s3 {rs2*seg}  ; skin cell 2, high-frequency resistance
Lcp2 cp_s2 cp_s3 {rs2*seg/(twopi*fc2)}  ; skin cell 2, internal inductance below fc2
Rcp3 cp_s3 cp_s4 {rs3*seg}  ; skin cell 3, high-frequency resistance
Lcp3 cp_s3 cp_s4 {rs3*seg/(twopi*fc3)}  ; skin cell 3, internal inductance below fc3
Rcp4 cp_s4 cp_l {rs4*seg}  ; skin cell 4, high-frequency resistance
Lcp4 cp_s4 cp_l {rs4*seg/(twopi*fc4)}  ; skin cell 4, internal inductance below fc4
Lcp cp_l cp_b {lext*seg}  ; external inductance
Ccp cp_b 0 {(c11-cm)*seg}  ; self capacitance less the pair coupling
Rcpd cp_b cp_d {rd/seg}  ; dielectric branch, loss
Ccpd cp_d 0 {cd*seg}  ; dielectric branch, relaxing capacitance

* clock complement
Rcn0 cn_a cn_s1 {rdc*seg}  ; dc resistance
Rcn1 cn_s1 cn_s2 {rs1*seg}  ; skin cell 1, high-frequency resistance
Lcn1 cn_s1 cn_s2 {rs1*seg/(twopi*fc1)}  ; skin cell 1, internal inductance below fc1
Rcn2 cn_s2 cn_s3 {rs2*seg}  ; skin cell 2, high-frequency resistance
Lcn2 cn_s2 cn_s3 {rs2*seg/(twopi*fc2)}  ; skin cell 2, internal inductance below fc2
Rcn3 cn_s3 cn_s4 {rs3*seg}  ; skin cell 3, high-frequency resistance
Lcn3 cn_s3 cn_s4 {rs3*seg/(twopi*fc3)}  ; skin cell 3, internal inductance below fc3
Rcn4 cn_s4 cn_l {rs4*seg}  ; skin cell 4, high-frequency resistance
Lcn4 cn_s4 cn_l {rs4*seg/(twopi*fc4)}  ; skin cell 4, internal inductance below fc4
Lcn cn_l cn_b {lext*seg}  ; external inductance
Ccn cn_b 0 {(c11-cm)*seg}  ; self capacitance less the pair coupling
Rcnd cn_b cn_d {rd/seg}  ; dielectric branch, loss
Ccnd cn_d 0 {cd*seg}  ; dielectric branch, relaxing capacitance

* victim to neighbours, and within the clock pair
* the clock pair is taken as shielded from the data lines
Cvn1 v_b n1_b {cm*seg}  ; coupling capacitance
Cvn2 v_b n2_b {cm*seg}  ; coupling capacitance
Cpair cp_b cn_b {cm*seg}  ; pair at the data pitch
Kvn1 Lv Ln1 {kl}  ; mutual inductance
Kvn2 Lv Ln2 {kl}  ; mutual inductance
Kpair Lcp Lcn {kl}  ; pair at the data pitch
.ends short_route_section

* 10 sections, near end first
.subckt short_route v_near v_far n1_near n1_far n2_near n2_far cp_near cp_far cn_near cn_far
X1 v_near v_1 n1_near n1_1 n2_near n2_1 cp_near cp_1 cn_near cn_1 short_route_section
X2 v_1 v_2 n1_1 n1_2 n2_1 n2_2 cp_1 cp_2 cn_1 cn_2 short_route_section
X3 v_2 v_3 n1_2 n1_3 n2_2 n2_3 cp_2 cp_3 cn_2 cn_3 short_route_section
X4 v_3 v_4 n1_3 n1_4 n2_3 n2_4 cp_3 cp_4 cn_3 cn_4 short_route_section
X5 v_4 v_5 n1_4 n1_5 n2_4 n2_5 cp_4 cp_5 cn_4 cn_5 short_route_section
X6 v_5 v_6 n1_5 n1_6 n2_5 n2_6 cp_5 cp_6 cn_5 cn_6 short_route_section
X7 v_6 v_7 n1_6 n1_7 n2_6 n2_7 cp_6 cp_7 cn_6 cn_7 short_route_section
X8 v_7 v_8 n1_7 n1_8 n2_7 n2_8 cp_7 cp_8 cn_7 cn_8 short_route_section
X9 v_8 v_9 n1_8 n1_9 n2_8 n2_9 cp_8 cp_9 cn_8 cn_9 short_route_section
X10 v_9 v_far n1_9 n1_far n2_9 n2_far cp_9 cp_far cn_9 cn_far short_route_section
.ends short_route

* Long package route, 25 mm

* one 0.5 mm section of the five coupled lines
.subckt long_route_section v_a v_b n1_a n1_b n2_a n2_b cp_a cp_b cn_a cn_b

* per-unit-length values, per mm
.param seg = 0.5  ; mm, 50 sections of 4.09 ps each (lossless delay)
.param rdc = 0.8  ; ohm/mm, 20 ohm at dc over 25 mm
.param z0 = 50  ; ohm above the skin corners, matched to the 50 ohm ports
.param er_eff = 6  ; sets the delay that the far-end crosstalk grows with; at 4 no kc below 0.5 fits
.param light_speed = 2.99792458e11  ; mm/s, in vacuum
.param lext = {z0*sqrt(er_eff)/light_speed}  ; H/mm, external inductance
.param c11 = {sqrt(er_eff)/(z0*light_speed)}  ; F/mm, self capacitance

* Only the external inductance couples, and at 600 MHz the skin cells add 0.77 nH/mm of
* uncoupled internal inductance to its 0.41 nH/mm. The far-end crosstalk is therefore
* capacitive even with kl above kc, and it grows with kc.
* scripts/fit_routes.py fits kc and the skin onset together on the route bench's deck.
.param kc = 0.4446  ; Cm/C11 per neighbour, fitted to -19.5 dB far-end crosstalk at 600 MHz
.param kl = {1.1*kc}  ; Lm/L per neighbour, 10% above kc, since no line couples less by inductance

* skin cells, fitted to rdc*sqrt(1 + f/34.5 MHz) within 5% from 1 MHz to 30 GHz
* the onset at 34.5 MHz sets 6.25 dB insertion loss at 600 MHz
.param rs1 = 0.3983  ; ohm/mm, resistance added above fc1
.param rs2 = 1.7702  ; ohm/mm, resistance added above fc2
.param rs3 = 6.3084  ; ohm/mm, resistance added above fc3
.param rs4 = 20.8586  ; ohm/mm, resistance added above fc4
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
.ends long_route_section

* 50 sections, near end first
.subckt long_route v_near v_far n1_near n1_far n2_near n2_far cp_near cp_far cn_near cn_far
X1 v_near v_1 n1_near n1_1 n2_near n2_1 cp_near cp_1 cn_near cn_1 long_route_section
X2 v_1 v_2 n1_1 n1_2 n2_1 n2_2 cp_1 cp_2 cn_1 cn_2 long_route_section
X3 v_2 v_3 n1_2 n1_3 n2_2 n2_3 cp_2 cp_3 cn_2 cn_3 long_route_section
X4 v_3 v_4 n1_3 n1_4 n2_3 n2_4 cp_3 cp_4 cn_3 cn_4 long_route_section
X5 v_4 v_5 n1_4 n1_5 n2_4 n2_5 cp_4 cp_5 cn_4 cn_5 long_route_section
X6 v_5 v_6 n1_5 n1_6 n2_5 n2_6 cp_5 cp_6 cn_5 cn_6 long_route_section
X7 v_6 v_7 n1_6 n1_7 n2_6 n2_7 cp_6 cp_7 cn_6 cn_7 long_route_section
X8 v_7 v_8 n1_7 n1_8 n2_7 n2_8 cp_7 cp_8 cn_7 cn_8 long_route_section
X9 v_8 v_9 n1_8 n1_9 n2_8 n2_9 cp_8 cp_9 cn_8 cn_9 long_route_section
X10 v_9 v_10 n1_9 n1_10 n2_9 n2_10 cp_9 cp_10 cn_9 cn_10 long_route_section
X11 v_10 v_11 n1_10 n1_11 n2_10 n2_11 cp_10 cp_11 cn_10 cn_11 long_route_section
X12 v_11 v_12 n1_11 n1_12 n2_11 n2_12 cp_11 cp_12 cn_11 cn_12 long_route_section
X13 v_12 v_13 n1_12 n1_13 n2_12 n2_13 cp_12 cp_13 cn_12 cn_13 long_route_section
X14 v_13 v_14 n1_13 n1_14 n2_13 n2_14 cp_13 cp_14 cn_13 cn_14 long_route_section
X15 v_14 v_15 n1_14 n1_15 n2_14 n2_15 cp_14 cp_15 cn_14 cn_15 long_route_section
X16 v_15 v_16 n1_15 n1_16 n2_15 n2_16 cp_15 cp_16 cn_15 cn_16 long_route_section
X17 v_16 v_17 n1_16 n1_17 n2_16 n2_17 cp_16 cp_17 cn_16 cn_17 long_route_section
X18 v_17 v_18 n1_17 n1_18 n2_17 n2_18 cp_17 cp_18 cn_17 cn_18 long_route_section
X19 v_18 v_19 n1_18 n1_19 n2_18 n2_19 cp_18 cp_19 cn_18 cn_19 long_route_section
X20 v_19 v_20 n1_19 n1_20 n2_19 n2_20 cp_19 cp_20 cn_19 cn_20 long_route_section
X21 v_20 v_21 n1_20 n1_21 n2_20 n2_21 cp_20 cp_21 cn_20 cn_21 long_route_section
X22 v_21 v_22 n1_21 n1_22 n2_21 n2_22 cp_21 cp_22 cn_21 cn_22 long_route_section
X23 v_22 v_23 n1_22 n1_23 n2_22 n2_23 cp_22 cp_23 cn_22 cn_23 long_route_section
X24 v_23 v_24 n1_23 n1_24 n2_23 n2_24 cp_23 cp_24 cn_23 cn_24 long_route_section
X25 v_24 v_25 n1_24 n1_25 n2_24 n2_25 cp_24 cp_25 cn_24 cn_25 long_route_section
X26 v_25 v_26 n1_25 n1_26 n2_25 n2_26 cp_25 cp_26 cn_25 cn_26 long_route_section
X27 v_26 v_27 n1_26 n1_27 n2_26 n2_27 cp_26 cp_27 cn_26 cn_27 long_route_section
X28 v_27 v_28 n1_27 n1_28 n2_27 n2_28 cp_27 cp_28 cn_27 cn_28 long_route_section
X29 v_28 v_29 n1_28 n1_29 n2_28 n2_29 cp_28 cp_29 cn_28 cn_29 long_route_section
X30 v_29 v_30 n1_29 n1_30 n2_29 n2_30 cp_29 cp_30 cn_29 cn_30 long_route_section
X31 v_30 v_31 n1_30 n1_31 n2_30 n2_31 cp_30 cp_31 cn_30 cn_31 long_route_section
X32 v_31 v_32 n1_31 n1_32 n2_31 n2_32 cp_31 cp_32 cn_31 cn_32 long_route_section
X33 v_32 v_33 n1_32 n1_33 n2_32 n2_33 cp_32 cp_33 cn_32 cn_33 long_route_section
X34 v_33 v_34 n1_33 n1_34 n2_33 n2_34 cp_33 cp_34 cn_33 cn_34 long_route_section
X35 v_34 v_35 n1_34 n1_35 n2_34 n2_35 cp_34 cp_35 cn_34 cn_35 long_route_section
X36 v_35 v_36 n1_35 n1_36 n2_35 n2_36 cp_35 cp_36 cn_35 cn_36 long_route_section
X37 v_36 v_37 n1_36 n1_37 n2_36 n2_37 cp_36 cp_37 cn_36 cn_37 long_route_section
X38 v_37 v_38 n1_37 n1_38 n2_37 n2_38 cp_37 cp_38 cn_37 cn_38 long_route_section
X39 v_38 v_39 n1_38 n1_39 n2_38 n2_39 cp_38 cp_39 cn_38 cn_39 long_route_section
X40 v_39 v_40 n1_39 n1_40 n2_39 n2_40 cp_39 cp_40 cn_39 cn_40 long_route_section
X41 v_40 v_41 n1_40 n1_41 n2_40 n2_41 cp_40 cp_41 cn_40 cn_41 long_route_section
X42 v_41 v_42 n1_41 n1_42 n2_41 n2_42 cp_41 cp_42 cn_41 cn_42 long_route_section
X43 v_42 v_43 n1_42 n1_43 n2_42 n2_43 cp_42 cp_43 cn_42 cn_43 long_route_section
X44 v_43 v_44 n1_43 n1_44 n2_43 n2_44 cp_43 cp_44 cn_43 cn_44 long_route_section
X45 v_44 v_45 n1_44 n1_45 n2_44 n2_45 cp_44 cp_45 cn_44 cn_45 long_route_section
X46 v_45 v_46 n1_45 n1_46 n2_45 n2_46 cp_45 cp_46 cn_45 cn_46 long_route_section
X47 v_46 v_47 n1_46 n1_47 n2_46 n2_47 cp_46 cp_47 cn_46 cn_47 long_route_section
X48 v_47 v_48 n1_47 n1_48 n2_47 n2_48 cp_47 cp_48 cn_47 cn_48 long_route_section
X49 v_48 v_49 n1_48 n1_49 n2_48 n2_49 cp_48 cp_49 cn_48 cn_49 long_route_section
X50 v_49 v_far n1_49 n1_far n2_49 n2_far cp_49 cp_far cn_49 cn_far long_route_section
.ends long_route

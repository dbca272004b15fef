Two-section ladder with known couplings for the route bench readout

* victim kc 0.2 to n1 and 0.3 to n2, kl 0.35 and 0.45, pair kc 0.4 and kl 0.15
* unequal self inductances, so kl needs both of them
.subckt known_section v_a v_b n1_a n1_b n2_a n2_b cp_a cp_b cn_a cn_b
Rv v_a v_l 1
Lv v_l v_b 1n
Cv v_b 0 0.5p
Rn1 n1_a n1_l 1
Ln1 n1_l n1_b 4n
Cn1 n1_b 0 0.8p
Rn2 n2_a n2_l 1
Ln2 n2_l n2_b 0.25n
Cn2 n2_b 0 0.7p
Rcp cp_a cp_l 1
Lcp cp_l cp_b 2n
Ccp cp_b 0 0.6p
Rcn cn_a cn_l 1
Lcn cn_l cn_b 2n
Ccn cn_b 0 0.6p
Cvn1 v_b n1_b 0.2p
Cvn2 v_b n2_b 0.3p
Cpair cp_b cn_b 0.4p
Kvn1 Lv Ln1 0.35
Kvn2 Lv Ln2 0.45
Kpair Lcp Lcn 0.15
.ends known_section

.subckt known_route v_near v_far n1_near n1_far n2_near n2_far cp_near cp_far cn_near cn_far
X1 v_near v_1 n1_near n1_1 n2_near n2_1 cp_near cp_1 cn_near cn_1 known_section
X2 v_1 v_far n1_1 n1_far n2_1 n2_far cp_1 cp_far cn_1 cn_far known_section
.ends known_route

Vv src 0 dc 0 ac 1
Rsv src v_near 50
Xv v_near v_far n1_near n1_far n2_near n2_far cp_near cp_far cn_near cn_far known_route
R1 v_far 0 50
R2 n1_near 0 50
R3 n1_far 0 50
R4 n2_near 0 50
R5 n2_far 0 50
R6 cp_near 0 50
R7 cp_far 0 50
R8 cn_near 0 50
R9 cn_far 0 50

.control
set num_threads=1
ac lin 1 600meg 600meg
.endc
.end

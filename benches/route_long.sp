Long package route at 600 MHz, 50 ohm ports
.include ../package/long_route.sp

* victim driven
Vv src_v 0 dc 0 ac 1
Rsv src_v v_near1 50
Xv v_near1 v_far1 n1_near1 n1_far1 n2_near1 n2_far1 cp_near1 cp_far1 cn_near1 cn_far1 long_route
Rv1 v_far1 0 50
Rv2 n1_near1 0 50
Rv3 n1_far1 0 50
Rv4 n2_near1 0 50
Rv5 n2_far1 0 50
Rv6 cp_near1 0 50
Rv7 cp_far1 0 50
Rv8 cn_near1 0 50
Rv9 cn_far1 0 50

* neighbour 1 driven
Vn1 src_n1 0 dc 0 ac 1
Rsn1 src_n1 n1_near2 50
Xn1 v_near2 v_far2 n1_near2 n1_far2 n2_near2 n2_far2 cp_near2 cp_far2 cn_near2 cn_far2 long_route
Ra1 v_near2 0 50
Ra2 v_far2 0 50
Ra3 n1_far2 0 50
Ra4 n2_near2 0 50
Ra5 n2_far2 0 50
Ra6 cp_near2 0 50
Ra7 cp_far2 0 50
Ra8 cn_near2 0 50
Ra9 cn_far2 0 50

* neighbour 2 driven
Vn2 src_n2 0 dc 0 ac 1
Rsn2 src_n2 n2_near3 50
Xn2 v_near3 v_far3 n1_near3 n1_far3 n2_near3 n2_far3 cp_near3 cp_far3 cn_near3 cn_far3 long_route
Rb1 v_near3 0 50
Rb2 v_far3 0 50
Rb3 n1_near3 0 50
Rb4 n1_far3 0 50
Rb5 n2_far3 0 50
Rb6 cp_near3 0 50
Rb7 cp_far3 0 50
Rb8 cn_near3 0 50
Rb9 cn_far3 0 50

.control
set num_threads=1
ac lin 1 600meg 600meg

* S21 = 2 V(far) / V(source), so a 1 V source gives S21 = 2 V(far)
let loss = -db(2*v(v_far1))
echo "loss_db = $&loss"

* near end of the victim, beside the driven neighbour's source, and its far end
let next1 = db(2*v(v_near2))
let next2 = db(2*v(v_near3))
let fext1 = db(2*v(v_far2))
let fext2 = db(2*v(v_far3))
echo "next_db = $&next1"
echo "next_db = $&next2"
echo "fext_db = $&fext1"
echo "fext_db = $&fext2"
.endc
.end

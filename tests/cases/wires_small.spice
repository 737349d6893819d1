* core, extracted by Magic
.subckt core wl0 pre_b csel0 csel0_b sae dl dlb vdd vss
X0 bl0 csel0 dl vss sg13_lv_nmos ad=0.34p pd=2.68u w=1.2u l=0.13u
+ pre_layout=0
X1 xio_tail sae vss vss sg13_lv_nmos w=1u l=0.13u
Cw0 bl0 blb0 2e-15
Cw1 bl0 vss 4.0f
Cw2 blb0 vss 1e-15
Cw3 csel0 bl0 5e-16
Cw4 blb0 csel0 2.5e-16
Cw5 sae xio_o0 1.0f
Cw6 xio_o1 sae 4e-16
Cw7 vss bl0 1e-15
Cw8 dl dlb 0.3f
.ends core

.subckt other a b
Cw0 a b 1p
.ends other

* mirror, written by hand in the form of Magic's extraction: four output fingers, one diode
* finger, one rppd segment with its floating body
.subckt mirror vdd vss in out
X0 out in vss vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=2u pre_layout=0
X1 vss in out vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=2u pre_layout=0
X2 out in vss vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=2u pre_layout=0
X3 in in vss vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=2u pre_layout=0
X4 vss in out vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=2u pre_layout=0
X5 vdd in vss rppd l=20u w=0.5u
Cw0 in out 1.3e-16
Cw1 net_body in 2.1e-17
Cw2 net_body vss 4.4e-16
Rfloat0 net_body 0 1e15
.ends mirror

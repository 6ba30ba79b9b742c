* four_fingers, extracted by Magic
.subckt four_fingers out in dp gp vdd vss top bot
X0 vdd gp dp vdd sg13_lv_pmos ad=1.02p pd=6.68u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
X1 out in vss vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 vss in out vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X3 dp gp vdd vdd sg13_lv_pmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.13u pre_layout=0
X4 top bot cap_cmim l=8u w=8u
X5 out in vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X6 vss in out vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
Cw0 bot top 5.2731e-16
Cw1 in out 3.8517e-16
Cw2 in vss 1.02044e-15
Cw3 out vss 3.1937e-15
Cw4 dp vdd 1.7224e-15
Cw5 gp vss 2.6e-17
.ends four_fingers

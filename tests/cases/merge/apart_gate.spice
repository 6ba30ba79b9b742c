* apart_gate: equal fingers on two gate nets
.subckt apart_gate d ga gb s
X0 d ga s s sg13_lv_nmos ad=0.85p pd=5.68u as=0.475p ps=2.88u w=2.5u l=0.13u pre_layout=0
X1 s gb d s sg13_lv_nmos ad=0.475p pd=2.88u as=0.85p ps=5.68u w=2.5u l=0.13u pre_layout=0
.ends apart_gate

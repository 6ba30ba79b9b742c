* disagree: parallel fingers with different pre_layout
.subckt disagree d g s
X0 d g s s sg13_lv_nmos ad=0.85p pd=5.68u as=0.475p ps=2.88u w=2.5u l=0.13u pre_layout=0
X1 s g d s sg13_lv_nmos ad=0.475p pd=2.88u as=0.85p ps=5.68u w=2.5u l=0.13u pre_layout=1
.ends disagree

* finger_width: two fingers given as one device join a third
.subckt finger_width d g s
X0 d g s s sg13_lv_nmos ad=1.1p pd=8u as=0.95p ps=5.76u w=5u l=0.13u ng=2 pre_layout=0
X1 s g d s sg13_lv_nmos ad=0.475p pd=2.88u as=0.85p ps=5.68u w=2.5u l=0.13u pre_layout=0
.ends finger_width

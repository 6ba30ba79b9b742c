* apart_width: fingers of 2.5 um and 2 um
.subckt apart_width d g s
X0 d g s s sg13_lv_nmos ad=0.85p pd=5.68u as=0.475p ps=2.88u w=2.5u l=0.13u pre_layout=0
X1 s g d s sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
.ends apart_width

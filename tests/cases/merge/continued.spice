* continued, extracted by Magic
.subckt continued drain gate
+ source
X0 drain gate source source sg13_lv_pmos ad=0.85p pd=5.68u
+ as=0.475p ps=2.88u
+ w=2.5u l=0.13u pre_layout=0
* a comment between the fingers
X1 source gate drain source sg13_lv_pmos
+ ad=0.475p pd=2.88u as=0.85p ps=5.68u w=2.5u l=0.13u pre_layout=0
Cw0 drain gate
* a comment inside a capacitor
+ 1.2e-16
.ends continued

* pa_coil: lumped coil, Q = 10 at 2.45 GHz

* The series R is kept at DC too, which overstates a spiral's DC loss
.subckt pa_coil a b l=1n
l1 a mid {l}
r1 mid b {2*3.14159265*2.45e9*l/10}
.ends pa_coil

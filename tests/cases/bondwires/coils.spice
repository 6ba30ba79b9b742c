* pa405 package: impedance across Ld and Lc at 403.5 MHz
.include ../../../spice/pa405_coil.spice

* Ld, every other port grounded
xld 0 0 0 0 0 0 0 ld_test 0 ld_1 ld_2 pa405_package
ild 0 ld_test dc 0 ac 1

* Lc, every other port grounded
xlc 0 0 0 0 0 0 0 0 lc_test lc_ld_1 lc_ld_2 pa405_package
ilc 0 lc_test dc 0 ac 1

.control
set num_threads=1
ac lin 1 403.5meg 403.5meg
print real(v(ld_test)) imag(v(ld_test)) real(v(lc_test)) imag(v(lc_test))
.endc
.end

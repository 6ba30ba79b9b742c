v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_driver: cascode common-source driver} -460 -460 0 0 0.4 0.4 {}
C {iopin.sym} -440 -360 0 0 {name=p1 lab=gate}
C {iopin.sym} -440 -330 0 0 {name=p2 lab=drain}
C {iopin.sym} -440 -300 0 0 {name=p3 lab=vcas}
C {iopin.sym} -440 -270 0 0 {name=p4 lab=vrep_drv}
C {iopin.sym} -440 -240 0 0 {name=p5 lab=gclamp}
C {iopin.sym} -440 -210 0 0 {name=p6 lab=vss}
C {iopin.sym} -440 -180 0 0 {name=p7 lab=vdd}
C {iopin.sym} -440 -150 0 0 {name=p8 lab=d3}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M3 l=0.13u w=25u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=d3}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {M3 25u/0.13u, 20 x 1.25 um: 1.6 mA from the 20:1
replica drives the damped tank to 0.8 V} 60 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M4 l=0.13u w=25u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l5 sig_type=std_logic lab=drain}
C {lab_pin.sym} -20 -200 0 0 {name=l6 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 20 -170 0 1 {name=l7 sig_type=std_logic lab=d3}
C {lab_pin.sym} 20 -200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {M4 cascode, same size as M3: holds the drain
swing above vdd off M3 and cuts its Miller C} 60 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -240 0 0 0 {name=R1 w=1e-6 l=1.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -240 -30 0 0 {name=l9 sig_type=std_logic lab=vrep_drv}
C {lab_pin.sym} -240 30 0 0 {name=l10 sig_type=std_logic lab=gate}
T {Rg1 500 ohm: terminates the gate and sets
the input match Q near 3} -420 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l11 sig_type=std_logic lab=gate}
C {lab_pin.sym} 380 0 0 0 {name=l12 sig_type=std_logic lab=gclamp}
C {lab_pin.sym} 420 30 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l14 sig_type=std_logic lab=vss}
T {M5 gate clamp, 4 um: holds the RF at the M3 gate low in power-down,
so d3 is not pumped below vss and M4 stays under 1.5 V} 460 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -200 0 0 {name=R2 w=2e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -230 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -170 0 0 {name=l16 sig_type=std_logic lab=drain}
T {Rd 720 ohm across Ld: loaded Q 2.9 at 2.45 GHz,
so the M1 gate no longer tunes the tank} 840 -220 0 0 0.2 0.2 {}

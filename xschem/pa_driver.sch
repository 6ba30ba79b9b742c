v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_driver: cascode common-source driver} -600 -560 0 0 0.4 0.4 {}
N -320 0 -220 0 {lab=gate}
N -220 0 -120 0 {lab=gate}
N -120 0 -20 0 {lab=gate}
N -220 -30 -220 0 {lab=gate}
N -220 -140 -220 -90 {lab=vrep_drv}
N -120 40 -120 0 {lab=gate}
N -120 70 -120 100 {lab=vss}
N -120 100 -120 140 {lab=vss}
N 20 0 20 30 {lab=vss}
N 20 30 20 140 {lab=vss}
N -120 140 20 140 {lab=vss}
N 20 -30 20 -60 {lab=d3}
N 20 -60 20 -90 {lab=d3}
N 20 -60 100 -60 {lab=d3}
N -60 -120 -20 -120 {lab=vcas}
N 20 -120 100 -120 {lab=vss}
N 20 -150 20 -180 {lab=drain}
N 20 -180 20 -210 {lab=drain}
N 20 -180 100 -180 {lab=drain}
C {iopin.sym} -580 -460 0 0 {name=p1 lab=gate}
C {iopin.sym} -580 -430 0 0 {name=p2 lab=drain}
C {iopin.sym} -580 -400 0 0 {name=p3 lab=vcas}
C {iopin.sym} -580 -370 0 0 {name=p4 lab=vrep_drv}
C {iopin.sym} -580 -340 0 0 {name=p5 lab=gclamp}
C {iopin.sym} -580 -310 0 0 {name=p6 lab=vss}
C {iopin.sym} -580 -280 0 0 {name=p7 lab=vdd}
C {iopin.sym} -580 -250 0 0 {name=p8 lab=d3}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M3 l=0.13u w=25u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -60 0 1 {name=l1 sig_type=std_logic lab=d3}
C {lab_pin.sym} -320 0 0 0 {name=l2 sig_type=std_logic lab=gate}
C {lab_pin.sym} -120 140 0 0 {name=l3 sig_type=std_logic lab=vss}
T {M3 25u/0.13u, 20 x 1.25 um: 1.6 mA from the 20:1
replica drives the damped tank to 0.8 V} 160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=M4 l=0.13u w=25u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -180 0 1 {name=l5 sig_type=std_logic lab=drain}
C {lab_pin.sym} -60 -120 0 0 {name=l6 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 100 -120 0 1 {name=l8 sig_type=std_logic lab=vss}
T {M4 cascode, same size as M3: holds the drain
swing above vdd off M3 and cuts its Miller C} 160 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -220 -60 0 1 {name=R1 w=1e-6 l=1.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -220 -140 0 0 {name=l9 sig_type=std_logic lab=vrep_drv}
T {Rg1 500 ohm: terminates the gate and sets
the input match Q near 3} -600 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 70 0 0 {name=M5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -160 70 0 0 {name=l12 sig_type=std_logic lab=gclamp}
T {M5 gate clamp, 4 um: holds the RF at the M3 gate low in power-down,
so d3 is not pumped below vss and M4 stays under 1.5 V} -300 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 -240 0 0 {name=R2 w=2e-6 l=5.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -270 0 0 {name=l15 sig_type=std_logic lab=vdd}
T {Rd about 650 ohm across Ld: loaded Q near 2.5 at 2.45 GHz,
so the M1 gate no longer tunes the tank. Less damping
cost mu at code 7 and ff, more cost output at code 0 and ss_hot} 170 -280 0 0 0.2 0.2 {}

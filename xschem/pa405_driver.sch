v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa405_driver: cascode driver into a damped 405 MHz tank} -600 -560 0 0 0.4 0.4 {}
C {iopin.sym} -580 -460 0 0 {name=p1 lab=gate}
C {iopin.sym} -580 -430 0 0 {name=p2 lab=drain}
C {iopin.sym} -580 -400 0 0 {name=p3 lab=vcas}
C {iopin.sym} -580 -370 0 0 {name=p4 lab=vrep_drv}
C {iopin.sym} -580 -340 0 0 {name=p5 lab=gclamp}
C {iopin.sym} -580 -310 0 0 {name=p6 lab=vss}
C {iopin.sym} -580 -280 0 0 {name=p7 lab=vdd}
C {iopin.sym} -580 -250 0 0 {name=p8 lab=d3}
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
N 20 -150 20 -210 {lab=drain}
N 20 -210 240 -210 {lab=drain}
N 240 -210 480 -210 {lab=drain}
N 480 -210 620 -210 {lab=drain}
N 20 -270 240 -270 {lab=vdd}
N 240 -270 480 -270 {lab=vdd}
N 20 -310 20 -270 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M3 l=0.13u w=120u ng=96 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -60 0 1 {name=l1 sig_type=std_logic lab=d3}
C {lab_pin.sym} -320 0 0 0 {name=l2 sig_type=std_logic lab=gate}
C {lab_pin.sym} -120 140 0 0 {name=l3 sig_type=std_logic lab=vss}
T {M3 120u/0.13u, 96 x 1.25 um: about 4.5 mA at tt, 48:1 to the
driver replica in the bias cell, gain near 5 into the tank} 160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=M4 l=0.13u w=120u ng=96 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 -120 0 0 {name=l4 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 100 -120 0 1 {name=l5 sig_type=std_logic lab=vss}
T {M4 cascode on vcas, as M3:
keeps the drain swing off M3} 160 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -220 -60 0 1 {name=R1 w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -220 -140 0 0 {name=l6 sig_type=std_logic lab=vrep_drv}
T {Rg1 5.2 kohm: gate feed from vrep_drv,
with no DC current through it} -600 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 70 0 0 {name=M5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -160 70 0 0 {name=l7 sig_type=std_logic lab=gclamp}
T {M5 gate clamp in power-down} -300 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 -240 0 0 {name=R2 w=4e-6 l=3.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -310 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {Rdamp about 220 ohm: loaded Q 4.0 to 5.0 over the corners,
so the 10% capacitor corners cost about 1 dB of drive} -420 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 240 -240 2 1 {name=C1 model=cap_cmim w=53.4e-6 l=53.4e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 480 -240 2 1 {name=C2 model=cap_cmim w=53.4e-6 l=53.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 -210 0 1 {name=l9 sig_type=std_logic lab=drain}
T {Ctank 2 x 4.3 pF across Ld (three 3.5 mm bondwire loops,
16.8 nH) tunes the tank to 404 MHz with M4's drain and
M1's gate through Ccpl. It sits across its own coil, so
the tank current never crosses a pin} 160 -380 0 0 0.2 0.2 {}
T {Ld off-cell} 560 -310 0 0 0.2 0.2 {}

v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa405_stage: cascode class-AB power stage with a driven cascode gate} -1160 -800 0 0 0.4 0.4 {}
C {iopin.sym} -1140 -720 0 0 {name=p1 lab=drv}
C {iopin.sym} -1140 -690 0 0 {name=p2 lab=drain}
C {iopin.sym} -1140 -660 0 0 {name=p3 lab=vcas}
C {iopin.sym} -1140 -630 0 0 {name=p4 lab=vrep_pa}
C {iopin.sym} -1140 -600 0 0 {name=p5 lab=gclamp}
C {iopin.sym} -1140 -570 0 0 {name=p6 lab=vss}
C {iopin.sym} -1140 -540 0 0 {name=p7 lab=g1}
C {iopin.sym} -1140 -510 0 0 {name=p8 lab=d1}
C {iopin.sym} -1140 -480 0 0 {name=p9 lab=vss_pa}
C {iopin.sym} -1140 -450 0 0 {name=p10 lab=g2}
N -660 0 -560 0 {lab=drv}
N -500 0 -340 0 {lab=g1}
N -340 0 -120 0 {lab=g1}
N -120 0 -60 0 {lab=g1}
N -60 0 -20 0 {lab=g1}
N -60 0 -60 -40 {lab=g1}
N -340 -30 -340 0 {lab=g1}
N -340 -130 -340 -90 {lab=vrep_pa}
N -120 40 -120 0 {lab=g1}
N -120 70 -80 70 {lab=vss}
N -120 100 -120 140 {lab=vss_pa}
N 20 0 100 0 {lab=vss}
N 20 30 20 140 {lab=vss_pa}
N -120 140 20 140 {lab=vss_pa}
N 20 -30 20 -150 {lab=d1}
N 20 -150 20 -270 {lab=d1}
N 20 -150 100 -150 {lab=d1}
N 20 -300 100 -300 {lab=vss}
N 20 -330 20 -420 {lab=drain}
N 20 -420 140 -420 {lab=drain}
N -100 -420 20 -420 {lab=drain}
N -100 -420 -100 -390 {lab=drain}
N -100 -330 -100 -300 {lab=g2}
N -100 -300 -20 -300 {lab=g2}
N -240 -300 -100 -300 {lab=g2}
N -240 -330 -240 -300 {lab=g2}
N -240 -430 -240 -390 {lab=vcas}
N -400 -300 -240 -300 {lab=g2}
N -620 -300 -400 -300 {lab=g2}
N -840 -300 -620 -300 {lab=g2}
N -1060 -300 -840 -300 {lab=g2}
N -1160 -300 -1060 -300 {lab=g2}
N -620 -240 -400 -240 {lab=vss_pa}
N -840 -240 -620 -240 {lab=vss_pa}
N -1060 -240 -840 -240 {lab=vss_pa}
N -1160 -240 -1060 -240 {lab=vss_pa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=400u ng=160 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -150 0 1 {name=l1 sig_type=std_logic lab=d1}
C {lab_pin.sym} -60 -40 0 1 {name=l2 sig_type=std_logic lab=g1}
C {lab_pin.sym} 100 0 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 70 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} -120 140 0 0 {name=l5 sig_type=std_logic lab=vss_pa}
T {M1 400u/0.13u, 160 x 2.5 um, as in pa_stage:
20:1 to the stage replica in the bias cell.
Source on vss_pa, body on vss} 160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M2 l=0.13u w=400u ng=160 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -300 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 -420 0 1 {name=l7 sig_type=std_logic lab=drain}
T {M2 cascode as M1,
gate on its own node g2} 160 -320 0 0 0.2 0.2 {}
C {lab_pin.sym} -660 0 0 0 {name=l8 sig_type=std_logic lab=drv}
C {sg13g2_pr/cap_cmim.sym} -530 0 3 0 {name=C1 model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
T {Ccpl 3 pF: about 3.7 x the M1 gate. 10 pF took start-up
past 200 ns, because the bias cell charges it through Rg2} -1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -340 -60 0 0 {name=R1 w=1e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -340 -130 0 0 {name=l9 sig_type=std_logic lab=vrep_pa}
T {Rg2 2.6 kohm: tau = 10 ns with Ccpl and M1.
It keeps the gate swing off vrep_pa} -760 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 70 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -160 70 0 0 {name=l10 sig_type=std_logic lab=gclamp}
T {M3 gate clamp in power-down} -300 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -240 -360 0 1 {name=R2 w=1e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -240 -430 0 0 {name=l11 sig_type=std_logic lab=vcas}
T {Rcas 590 ohm from vcas:
tau = 18 ns with the 30 pF on g2} -640 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 -270 0 0 {name=C2 model=cap_cmim w=63.25e-6 l=63.25e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -620 -270 0 0 {name=C3 model=cap_cmim w=63.25e-6 l=63.25e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -840 -270 0 0 {name=C4 model=cap_cmim w=63.25e-6 l=63.25e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1060 -270 0 0 {name=C5 model=cap_cmim w=63.25e-6 l=63.25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1160 -300 0 0 {name=l12 sig_type=std_logic lab=g2}
C {lab_pin.sym} -1160 -240 0 0 {name=l13 sig_type=std_logic lab=vss_pa}
T {Cg2 4 x 6 pF: RF ground of g2. With Cfb, g2 follows
20% of the drain swing, so M1 takes part of M2's voltage swing} -1060 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 -360 0 0 {name=C6 model=cap_cmim w=63.25e-6 l=63.25e-6 m=1 spiceprefix=X}
T {Cfb 6 pF, drain to g2} -60 -480 0 0 0.2 0.2 {}

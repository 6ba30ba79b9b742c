v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_stage: cascode class-AB power stage} -660 -460 0 0 0.4 0.4 {}
C {iopin.sym} -640 -360 0 0 {name=p1 lab=drv}
C {iopin.sym} -640 -330 0 0 {name=p2 lab=drain}
C {iopin.sym} -640 -300 0 0 {name=p3 lab=vcas}
C {iopin.sym} -640 -270 0 0 {name=p4 lab=vrep_pa}
C {iopin.sym} -640 -240 0 0 {name=p5 lab=gclamp}
C {iopin.sym} -640 -210 0 0 {name=p6 lab=vss}
C {iopin.sym} -640 -180 0 0 {name=p7 lab=g1}
C {iopin.sym} -640 -150 0 0 {name=p8 lab=d1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=400u ng=160 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=d1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=g1}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {M1 400u/0.13u, 160 x 2.5 um: about 35 mA peak
at a 0.25 V knee; 80:1 to its replica} 60 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M2 l=0.13u w=400u ng=160 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l5 sig_type=std_logic lab=drain}
C {lab_pin.sym} -20 -200 0 0 {name=l6 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 20 -170 0 1 {name=l7 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 -200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {M2 cascode as M1: splits the drain swing
so no device sees more than 1.5 V} 60 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -240 0 0 0 {name=C1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -240 -30 0 0 {name=lxC1a sig_type=std_logic lab=drv}
C {lab_pin.sym} -240 30 0 0 {name=lxC1b sig_type=std_logic lab=g1}
C {sg13g2_pr/cap_cmim.sym} -180 0 0 0 {name=C4 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -180 -30 0 0 {name=lxC4a sig_type=std_logic lab=drv}
C {lab_pin.sym} -180 30 0 0 {name=lxC4b sig_type=std_logic lab=g1}
T {Ccpl 2 x 1 pF: about 3 x the M1 gate,
so 75% of the driver swing reaches it} -420 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -440 0 0 0 {name=R1 w=1e-6 l=11.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -440 -30 0 0 {name=l11 sig_type=std_logic lab=vrep_pa}
C {lab_pin.sym} -440 30 0 0 {name=l12 sig_type=std_logic lab=g1}
T {Rg2 3 kohm: 4.5 x Ccpl's reactance,
and tau = 8 ns with Ccpl and M1} -620 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l13 sig_type=std_logic lab=g1}
C {lab_pin.sym} 380 0 0 0 {name=l14 sig_type=std_logic lab=gclamp}
C {lab_pin.sym} 420 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {M3 gate clamp: 4 um pulls 2.6 pF to vss in
about 1 ns} 460 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=C2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=lxC2a sig_type=std_logic lab=vcas}
C {lab_pin.sym} 700 30 0 0 {name=lxC2b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 760 0 0 0 {name=C5 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 760 -30 0 0 {name=lxC5a sig_type=std_logic lab=vcas}
C {lab_pin.sym} 760 30 0 0 {name=lxC5b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C3 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=lxC3a sig_type=std_logic lab=vcas}
C {lab_pin.sym} 900 30 0 0 {name=lxC3b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=C6 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=lxC6a sig_type=std_logic lab=vcas}
C {lab_pin.sym} 960 30 0 0 {name=lxC6b sig_type=std_logic lab=vss}
T {vcas RF ground, 4 x 1 pF: 16 ohm at 2.45 GHz,
well below M2's 1/gm} 720 20 0 0 0.2 0.2 {}

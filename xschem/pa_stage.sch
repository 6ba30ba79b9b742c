v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_stage: cascode class-AB power stage} -700 -660 0 0 0.4 0.4 {}
N -640 -60 -540 -60 {lab=drv}
N -540 -60 -340 -60 {lab=drv}
N -540 0 -340 0 {lab=g1}
N -340 0 -220 0 {lab=g1}
N -220 0 -120 0 {lab=g1}
N -120 0 -60 0 {lab=g1}
N -60 0 -20 0 {lab=g1}
N -60 0 -60 -40 {lab=g1}
N -220 -100 -220 0 {lab=g1}
N -220 -200 -220 -160 {lab=vrep_pa}
N -120 40 -120 0 {lab=g1}
N -120 70 -80 70 {lab=vss}
N -120 100 -120 140 {lab=vss_pa}
N 20 0 60 0 {lab=vss}
N 20 30 20 140 {lab=vss_pa}
N -120 140 20 140 {lab=vss_pa}
N 20 -30 20 -60 {lab=d1}
N 20 -60 20 -90 {lab=d1}
N 20 -60 100 -60 {lab=d1}
N -60 -120 -20 -120 {lab=vcas}
N 20 -120 100 -120 {lab=vss}
N 20 -150 20 -180 {lab=drain}
N 20 -180 100 -180 {lab=drain}
N 480 -150 560 -150 {lab=vcas}
N 560 -150 760 -150 {lab=vcas}
N 760 -150 960 -150 {lab=vcas}
N 960 -150 1160 -150 {lab=vcas}
N 480 -90 560 -90 {lab=vss_pa}
N 560 -90 760 -90 {lab=vss_pa}
N 760 -90 960 -90 {lab=vss_pa}
N 960 -90 1160 -90 {lab=vss_pa}
C {iopin.sym} -680 -560 0 0 {name=p1 lab=drv}
C {iopin.sym} -680 -530 0 0 {name=p2 lab=drain}
C {iopin.sym} -680 -500 0 0 {name=p3 lab=vcas}
C {iopin.sym} -680 -470 0 0 {name=p4 lab=vrep_pa}
C {iopin.sym} -680 -440 0 0 {name=p5 lab=gclamp}
C {iopin.sym} -680 -410 0 0 {name=p6 lab=vss}
C {iopin.sym} -680 -380 0 0 {name=p7 lab=g1}
C {iopin.sym} -680 -350 0 0 {name=p8 lab=d1}
C {iopin.sym} -680 -320 0 0 {name=p9 lab=vss_pa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=400u ng=160 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -60 0 1 {name=l1 sig_type=std_logic lab=d1}
C {lab_pin.sym} -60 -40 0 1 {name=l2 sig_type=std_logic lab=g1}
C {lab_pin.sym} 60 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 70 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} -120 140 0 0 {name=l3 sig_type=std_logic lab=vss_pa}
T {M1 400u/0.13u, 160 x 2.5 um: about 35 mA peak
at a 0.25 V knee; 20:1 to its replica.
Source on vss_pa, body on the substrate (vss)} 160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=M2 l=0.13u w=400u ng=160 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -180 0 1 {name=l5 sig_type=std_logic lab=drain}
C {lab_pin.sym} -60 -120 0 0 {name=l6 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 100 -120 0 1 {name=l8 sig_type=std_logic lab=vss}
T {M2 cascode as M1: splits the drain swing
so no device sees more than 1.5 V} 160 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -540 -30 0 0 {name=C1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -640 -60 0 0 {name=lxC1a sig_type=std_logic lab=drv}
C {sg13g2_pr/cap_cmim.sym} -340 -30 0 0 {name=C4 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
T {Ccpl 2 x 1 pF: about 3 x the M1 gate,
so 75% of the driver swing reaches it} -560 30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -220 -130 0 1 {name=R1 w=1e-6 l=11.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -220 -200 0 0 {name=l11 sig_type=std_logic lab=vrep_pa}
T {Rg2 3 kohm: 4.5 x Ccpl's reactance,
and tau = 8 ns with Ccpl and M1} -520 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 70 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -160 70 0 0 {name=l14 sig_type=std_logic lab=gclamp}
T {M3 gate clamp: 4 um pulls 2.6 pF to vss_pa in
about 1 ns} -300 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 -120 0 0 {name=C2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -150 0 0 {name=lxC2a sig_type=std_logic lab=vcas}
C {lab_pin.sym} 480 -90 0 0 {name=lxC2b sig_type=std_logic lab=vss_pa}
C {sg13g2_pr/cap_cmim.sym} 760 -120 0 0 {name=C5 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 960 -120 0 0 {name=C3 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1160 -120 0 0 {name=C6 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
T {vcas RF ground, 4 x 1 pF: 16 ohm at 2.45 GHz,
well below M2's 1/gm} 560 -60 0 0 0.2 0.2 {}

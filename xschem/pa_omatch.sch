v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_omatch: drain tank, DC block, output shunt arm} -260 -260 0 0 0.4 0.4 {}
N -100 -30 0 -30 {lab=drain}
N 0 -30 220 -30 {lab=drain}
N 220 -30 440 -30 {lab=drain}
N 220 30 440 30 {lab=lo1}
N 440 -30 660 -30 {lab=drain}
N 440 30 660 30 {lab=lo1}
N 660 -30 880 -30 {lab=drain}
N 660 30 880 30 {lab=lo1}
N 880 -30 1100 -30 {lab=drain}
N 880 30 1100 30 {lab=lo1}
N 1100 -30 1320 -30 {lab=drain}
N 1100 30 1320 30 {lab=lo1}
N 1320 -30 1540 -30 {lab=drain}
N 1320 30 1540 30 {lab=lo1}
N 1540 -30 1760 -30 {lab=drain}
N 1540 30 1760 30 {lab=lo1}
N 1760 30 1890 30 {lab=lo1}
N 0 30 0 60 {lab=vss_pa}
N 2070 30 2190 30 {lab=rfout}
N 2190 90 2190 120 {lab=vss_pa}
C {iopin.sym} -240 -160 0 0 {name=p1 lab=drain}
C {iopin.sym} -240 -130 0 0 {name=p2 lab=lo1}
C {iopin.sym} -240 -100 0 0 {name=p3 lab=rfout}
C {iopin.sym} -240 -70 0 0 {name=p4 lab=vss_pa}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 -30 0 0 {name=l1 sig_type=std_logic lab=drain}
C {lab_pin.sym} 0 60 0 0 {name=l2 sig_type=std_logic lab=vss_pa}
T {Cd 1.35 pF: tunes Lc a little below 2.45 GHz,
where the H2 phase keeps M2 under 1.5 V at ff_cold} -100 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 220 0 0 0 {name=C2 model=cap_cmim w=28.85e-6 l=28.85e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 440 0 0 0 {name=C7 model=cap_cmim w=28.85e-6 l=28.85e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 660 0 0 0 {name=C3 model=cap_cmim w=28.85e-6 l=28.85e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 880 0 0 0 {name=C8 model=cap_cmim w=28.85e-6 l=28.85e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=C4 model=cap_cmim w=28.85e-6 l=28.85e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1320 0 0 0 {name=C9 model=cap_cmim w=28.85e-6 l=28.85e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1540 0 0 0 {name=C5 model=cap_cmim w=28.85e-6 l=28.85e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1760 0 0 0 {name=C10 model=cap_cmim w=28.85e-6 l=28.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1890 30 0 1 {name=lxC2b sig_type=std_logic lab=lo1}
T {Cdc_out 4 x 2.5 pF: 6.5 ohm in series,
taken up by Lo} 880 50 0 0 0.2 0.2 {}
T {Lo off-cell} 1940 12 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2190 60 0 0 {name=C6 model=cap_cmim w=19e-6 l=19e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2070 30 0 0 {name=l11 sig_type=std_logic lab=rfout}
C {lab_pin.sym} 2190 120 0 0 {name=l12 sig_type=std_logic lab=vss_pa}
T {Co 0.55 pF: with the pad, the shunt arm
that steps 50 ohm down to about 40 ohm} 2290 40 0 0 0.2 0.2 {}

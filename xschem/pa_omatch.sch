v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_omatch: drain tank, DC block, output shunt arm} -260 -260 0 0 0.4 0.4 {}
C {iopin.sym} -240 -160 0 0 {name=p1 lab=drain}
C {iopin.sym} -240 -130 0 0 {name=p2 lab=lo1}
C {iopin.sym} -240 -100 0 0 {name=p3 lab=rfout}
C {iopin.sym} -240 -70 0 0 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=drain}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vss}
T {Cd 1.35 pF: tunes Lc a little below 2.45 GHz,
where the H2 phase keeps M2 under 1.5 V at ff_cold} 20 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C2 model=cap_cmim w=28.85e-6 l=28.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=lxC2a sig_type=std_logic lab=drain}
C {lab_pin.sym} 300 30 0 0 {name=lxC2b sig_type=std_logic lab=lo1}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=C7 model=cap_cmim w=28.85e-6 l=28.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=lxC7a sig_type=std_logic lab=drain}
C {lab_pin.sym} 360 30 0 0 {name=lxC7b sig_type=std_logic lab=lo1}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C3 model=cap_cmim w=28.85e-6 l=28.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=lxC3a sig_type=std_logic lab=drain}
C {lab_pin.sym} 500 30 0 0 {name=lxC3b sig_type=std_logic lab=lo1}
C {sg13g2_pr/cap_cmim.sym} 560 0 0 0 {name=C8 model=cap_cmim w=28.85e-6 l=28.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 -30 0 0 {name=lxC8a sig_type=std_logic lab=drain}
C {lab_pin.sym} 560 30 0 0 {name=lxC8b sig_type=std_logic lab=lo1}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=C4 model=cap_cmim w=28.85e-6 l=28.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=lxC4a sig_type=std_logic lab=drain}
C {lab_pin.sym} 700 30 0 0 {name=lxC4b sig_type=std_logic lab=lo1}
C {sg13g2_pr/cap_cmim.sym} 760 0 0 0 {name=C9 model=cap_cmim w=28.85e-6 l=28.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 760 -30 0 0 {name=lxC9a sig_type=std_logic lab=drain}
C {lab_pin.sym} 760 30 0 0 {name=lxC9b sig_type=std_logic lab=lo1}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C5 model=cap_cmim w=28.85e-6 l=28.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=lxC5a sig_type=std_logic lab=drain}
C {lab_pin.sym} 900 30 0 0 {name=lxC5b sig_type=std_logic lab=lo1}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=C10 model=cap_cmim w=28.85e-6 l=28.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=lxC10a sig_type=std_logic lab=drain}
C {lab_pin.sym} 960 30 0 0 {name=lxC10b sig_type=std_logic lab=lo1}
T {Cdc_out 4 x 2.5 pF: 6.5 ohm in series,
taken up by Lo} 320 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C6 model=cap_cmim w=19e-6 l=19e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l11 sig_type=std_logic lab=rfout}
C {lab_pin.sym} 1200 30 0 0 {name=l12 sig_type=std_logic lab=vss}
T {Co 0.55 pF: with the pad, the shunt arm
that steps 50 ohm down to about 40 ohm} 1220 -20 0 0 0.2 0.2 {}

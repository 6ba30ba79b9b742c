v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_decap: supply decoupling} -260 -260 0 0 0.4 0.4 {}
C {iopin.sym} -240 -160 0 0 {name=p1 lab=vdd}
C {iopin.sym} -240 -130 0 0 {name=p2 lab=vdd_pa}
C {iopin.sym} -240 -100 0 0 {name=p3 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C_PA1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1a sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 0 30 0 0 {name=l1b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=C_PA2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l2a sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 100 30 0 0 {name=l2b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C_PA3 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3a sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 200 30 0 0 {name=l3b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C_PA4 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l4a sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 300 30 0 0 {name=l4b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C_PA5 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l5a sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 400 30 0 0 {name=l5b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C_PA6 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l6a sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 500 30 0 0 {name=l6b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C_PA7 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l7a sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 600 30 0 0 {name=l7b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=C_PA8 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l8a sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 700 30 0 0 {name=l8b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C_PA9 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l9a sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 800 30 0 0 {name=l9b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C_PA10 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l10a sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 900 30 0 0 {name=l10b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C_PA11 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l11a sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 1000 30 0 0 {name=l11b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=C_PA12 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l12a sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 1100 30 0 0 {name=l12b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C_PA13 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l13a sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 1200 30 0 0 {name=l13b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=C_PA14 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l14a sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 1300 30 0 0 {name=l14b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=C_PA15 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l15a sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 1400 30 0 0 {name=l15b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C_PA16 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l16a sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 1500 30 0 0 {name=l16b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C_PA17 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l17a sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 1600 30 0 0 {name=l17b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1700 0 0 0 {name=C_PA18 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l18a sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 1700 30 0 0 {name=l18b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C_PA19 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l19a sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 1800 30 0 0 {name=l19b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1900 0 0 0 {name=C_PA20 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 0 {name=l20a sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 1900 30 0 0 {name=l20b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=C_PA21 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l21a sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 2000 30 0 0 {name=l21b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=C_PA22 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l22a sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 2100 30 0 0 {name=l22b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2200 0 0 0 {name=C_PA23 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -30 0 0 {name=l23a sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 2200 30 0 0 {name=l23b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2300 0 0 0 {name=C_PA24 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 -30 0 0 {name=l24a sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 2300 30 0 0 {name=l24b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C_DD1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l25a sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 330 0 0 {name=l25b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 300 0 0 {name=C_DD2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 270 0 0 {name=l26a sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 330 0 0 {name=l26b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 300 0 0 {name=C_DD3 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 270 0 0 {name=l27a sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 330 0 0 {name=l27b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=C_DD4 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=l28a sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 330 0 0 {name=l28b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=C_DD5 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l29a sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 330 0 0 {name=l29b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 300 0 0 {name=C_DD6 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 270 0 0 {name=l30a sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 330 0 0 {name=l30b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=C_DD7 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l31a sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 330 0 0 {name=l31b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 300 0 0 {name=C_DD8 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 270 0 0 {name=l32a sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 330 0 0 {name=l32b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C_DR1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l33a sig_type=std_logic lab=vdd_damp}
C {lab_pin.sym} 0 630 0 0 {name=l33b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 600 0 0 {name=C_DR2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 570 0 0 {name=l34a sig_type=std_logic lab=vdd_damp}
C {lab_pin.sym} 100 630 0 0 {name=l34b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=C_DR3 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 570 0 0 {name=l35a sig_type=std_logic lab=vdd_damp}
C {lab_pin.sym} 200 630 0 0 {name=l35b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=C_DR4 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l36a sig_type=std_logic lab=vdd_damp}
C {lab_pin.sym} 300 630 0 0 {name=l36b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=C_DR5 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l37a sig_type=std_logic lab=vdd_damp}
C {lab_pin.sym} 400 630 0 0 {name=l37b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 600 0 0 {name=C_DR6 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=l38a sig_type=std_logic lab=vdd_damp}
C {lab_pin.sym} 500 630 0 0 {name=l38b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=C_DR7 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l39a sig_type=std_logic lab=vdd_damp}
C {lab_pin.sym} 600 630 0 0 {name=l39b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 600 0 0 {name=C_DR8 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 570 0 0 {name=l40a sig_type=std_logic lab=vdd_damp}
C {lab_pin.sym} 700 630 0 0 {name=l40b sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1000 600 0 0 {name=R_DAMP w=20e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 570 0 0 {name=lr1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 630 0 0 {name=lr2 sig_type=std_logic lab=vdd_damp}

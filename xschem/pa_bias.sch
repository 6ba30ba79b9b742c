v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias cell} -600 -500 0 0 0.6 0.6 {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 80 0 0 {name=p3 lab=pd}
C {ipin.sym} -600 120 0 0 {name=p4 lab=bias_code0}
C {ipin.sym} -600 160 0 0 {name=p5 lab=bias_code1}
C {ipin.sym} -600 200 0 0 {name=p6 lab=bias_code2}
C {opin.sym} -600 240 0 0 {name=p7 lab=vrep_drv}
C {opin.sym} -600 280 0 0 {name=p8 lab=vrep_pa}
C {opin.sym} -600 320 0 0 {name=p9 lab=vcas}
C {opin.sym} -600 360 0 0 {name=p10 lab=gclamp}
T {Local inverters} -100 -1700 0 0 0.4 0.4 {}
C {lab_pin.sym} 20 -1560 0 1 {name=l1 sig_type=std_logic lab=vdd}
N 20 -1560 20 -1530 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1500 0 0 {name=MP_PD1 l=0.18u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -1500 50 -1500 {}
C {lab_pin.sym} 50 -1500 0 1 {name=l2 sig_type=std_logic lab=vdd}
N -20 -1500 -40 -1500 {}
C {lab_pin.sym} -40 -1500 0 0 {name=l3 sig_type=std_logic lab=pd}
T {L 0.18u, a third of the minimum-L leakage} 70 -1520 0 0 0.2 0.2 {}
N 20 -1470 20 -1390 {lab=en}
C {lab_pin.sym} 20 -1430 0 1 {name=l4 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1360 0 0 {name=MN_PD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -1360 50 -1360 {}
C {lab_pin.sym} 50 -1360 0 1 {name=l5 sig_type=std_logic lab=vss}
N -20 -1360 -40 -1360 {}
C {lab_pin.sym} -40 -1360 0 0 {name=l6 sig_type=std_logic lab=pd}
N 20 -1330 20 -1285 {}
C {lab_pin.sym} 20 -1285 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -1560 0 1 {name=l8 sig_type=std_logic lab=vdd}
N 520 -1560 520 -1530 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -1500 0 0 {name=MP_PD2 l=0.18u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 520 -1500 550 -1500 {}
C {lab_pin.sym} 550 -1500 0 1 {name=l9 sig_type=std_logic lab=vdd}
N 480 -1500 460 -1500 {}
C {lab_pin.sym} 460 -1500 0 0 {name=l10 sig_type=std_logic lab=en}
T {L 0.18u for leakage} 570 -1520 0 0 0.2 0.2 {}
N 520 -1470 520 -1390 {lab=pdi}
C {lab_pin.sym} 520 -1430 0 1 {name=l11 sig_type=std_logic lab=pdi}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -1360 0 0 {name=MN_PD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 -1360 550 -1360 {}
C {lab_pin.sym} 550 -1360 0 1 {name=l12 sig_type=std_logic lab=vss}
N 480 -1360 460 -1360 {}
C {lab_pin.sym} 460 -1360 0 0 {name=l13 sig_type=std_logic lab=en}
N 520 -1330 520 -1285 {}
C {lab_pin.sym} 520 -1285 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -1560 0 1 {name=l15 sig_type=std_logic lab=vdd}
N 1020 -1560 1020 -1530 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -1500 0 0 {name=MP_CODE0 l=0.18u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1020 -1500 1050 -1500 {}
C {lab_pin.sym} 1050 -1500 0 1 {name=l16 sig_type=std_logic lab=vdd}
N 980 -1500 960 -1500 {}
C {lab_pin.sym} 960 -1500 0 0 {name=l17 sig_type=std_logic lab=bias_code0}
T {minimum; static code} 1070 -1520 0 0 0.2 0.2 {}
N 1020 -1470 1020 -1390 {lab=code0_n}
C {lab_pin.sym} 1020 -1430 0 1 {name=l18 sig_type=std_logic lab=code0_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -1360 0 0 {name=MN_CODE0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 -1360 1050 -1360 {}
C {lab_pin.sym} 1050 -1360 0 1 {name=l19 sig_type=std_logic lab=vss}
N 980 -1360 960 -1360 {}
C {lab_pin.sym} 960 -1360 0 0 {name=l20 sig_type=std_logic lab=bias_code0}
N 1020 -1330 1020 -1285 {}
C {lab_pin.sym} 1020 -1285 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -1560 0 1 {name=l22 sig_type=std_logic lab=vdd}
N 1520 -1560 1520 -1530 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -1500 0 0 {name=MP_CODE1 l=0.18u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1520 -1500 1550 -1500 {}
C {lab_pin.sym} 1550 -1500 0 1 {name=l23 sig_type=std_logic lab=vdd}
N 1480 -1500 1460 -1500 {}
C {lab_pin.sym} 1460 -1500 0 0 {name=l24 sig_type=std_logic lab=bias_code1}
T {minimum; static code} 1570 -1520 0 0 0.2 0.2 {}
N 1520 -1470 1520 -1390 {lab=code1_n}
C {lab_pin.sym} 1520 -1430 0 1 {name=l25 sig_type=std_logic lab=code1_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -1360 0 0 {name=MN_CODE1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1520 -1360 1550 -1360 {}
C {lab_pin.sym} 1550 -1360 0 1 {name=l26 sig_type=std_logic lab=vss}
N 1480 -1360 1460 -1360 {}
C {lab_pin.sym} 1460 -1360 0 0 {name=l27 sig_type=std_logic lab=bias_code1}
N 1520 -1330 1520 -1285 {}
C {lab_pin.sym} 1520 -1285 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -1560 0 1 {name=l29 sig_type=std_logic lab=vdd}
N 2020 -1560 2020 -1530 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -1500 0 0 {name=MP_CODE2 l=0.18u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2020 -1500 2050 -1500 {}
C {lab_pin.sym} 2050 -1500 0 1 {name=l30 sig_type=std_logic lab=vdd}
N 1980 -1500 1960 -1500 {}
C {lab_pin.sym} 1960 -1500 0 0 {name=l31 sig_type=std_logic lab=bias_code2}
T {minimum; static code} 2070 -1520 0 0 0.2 0.2 {}
N 2020 -1470 2020 -1390 {lab=code2_n}
C {lab_pin.sym} 2020 -1430 0 1 {name=l32 sig_type=std_logic lab=code2_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -1360 0 0 {name=MN_CODE2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2020 -1360 2050 -1360 {}
C {lab_pin.sym} 2050 -1360 0 1 {name=l33 sig_type=std_logic lab=vss}
N 1980 -1360 1960 -1360 {}
C {lab_pin.sym} 1960 -1360 0 0 {name=l34 sig_type=std_logic lab=bias_code2}
N 2020 -1330 2020 -1285 {}
C {lab_pin.sym} 2020 -1285 0 1 {name=l35 sig_type=std_logic lab=vss}
T {gm-setting pair: M1's unit finger (2.5u, 0.13u), 8 against 128, gm of MN_REF1 about 1/R_REF} -100 -250 0 0 0.4 0.4 {}
C {lab_pin.sym} 20 -60 0 1 {name=l36 sig_type=std_logic lab=vdd}
N 20 -60 20 -30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP_REF1 l=1.5u w=83.2u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 0 50 0 {}
C {lab_pin.sym} 50 0 0 1 {name=l37 sig_type=std_logic lab=vdd}
N -20 0 -40 0 {}
N -40 0 -40 45 {}
N -40 45 20 45 {}
T {32 units, two a 5.2u/1.5u finger; long L, since the legs sit at other Vds} 70 -20 0 0 0.2 0.2 {}
N 20 30 20 45 {lab=pgate}
N 20 45 20 110 {lab=pgate}
C {lab_pin.sym} 20 70 0 1 {name=l38 sig_type=std_logic lab=pgate}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MN_REF_EN l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 140 50 140 {}
C {lab_pin.sym} 50 140 0 1 {name=l39 sig_type=std_logic lab=vss}
N -20 140 -40 140 {}
C {lab_pin.sym} -40 140 0 0 {name=l40 sig_type=std_logic lab=en}
T {opens the 16x side in power-down} 70 120 0 0 0.2 0.2 {}
N 20 170 20 250 {lab=ref_drain}
C {lab_pin.sym} 20 210 0 1 {name=l41 sig_type=std_logic lab=ref_drain}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=MN_CAS2 l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 280 50 280 {}
C {lab_pin.sym} 50 280 0 1 {name=l42 sig_type=std_logic lab=vss}
N -20 280 -40 280 {}
C {lab_pin.sym} -40 280 0 0 {name=l43 sig_type=std_logic lab=vcn}
T {cascode, holds MN_REF2's drain near MN_REF1's} 70 260 0 0 0.2 0.2 {}
N 20 310 20 390 {lab=ref2_drain}
C {lab_pin.sym} 20 350 0 1 {name=l44 sig_type=std_logic lab=ref2_drain}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=MN_REF2 l=0.13u w=320u ng=128 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 420 50 420 {}
C {lab_pin.sym} 50 420 0 1 {name=l45 sig_type=std_logic lab=vss}
N -20 420 -40 420 {}
C {lab_pin.sym} -40 420 0 0 {name=l46 sig_type=std_logic lab=ngate}
T {16x side, 128 fingers: a wide drop across R_REF against mismatch} 70 400 0 0 0.2 0.2 {}
N 20 450 20 530 {lab=ref_source}
C {lab_pin.sym} 20 490 0 1 {name=l47 sig_type=std_logic lab=ref_source}
C {sg13g2_pr/rppd.sym} 20 560 0 0 {name=R_REF w=2e-6 l=9.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {about 1 kohm; sets gm, 80 to 125 uA per side} 70 540 0 0 0.2 0.2 {}
N 20 590 20 635 {}
C {lab_pin.sym} 20 635 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -60 0 1 {name=l49 sig_type=std_logic lab=vdd}
N 620 -60 620 -30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP_REF2 l=1.5u w=83.2u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 0 650 0 {}
C {lab_pin.sym} 650 0 0 1 {name=l50 sig_type=std_logic lab=vdd}
N 580 0 560 0 {}
C {lab_pin.sym} 560 0 0 0 {name=l51 sig_type=std_logic lab=pgate}
T {as MP_REF1} 670 -20 0 0 0.2 0.2 {}
N 620 30 620 110 {lab=ngate}
C {lab_pin.sym} 620 70 0 1 {name=l52 sig_type=std_logic lab=ngate}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 140 0 0 {name=MN_CAS1 l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 140 650 140 {}
C {lab_pin.sym} 650 140 0 1 {name=l53 sig_type=std_logic lab=vss}
N 580 140 560 140 {}
C {lab_pin.sym} 560 140 0 0 {name=l54 sig_type=std_logic lab=vcn}
T {cascode, drain of MN_REF1 near 0.2 V at every supply} 670 120 0 0 0.2 0.2 {}
N 620 170 620 250 {lab=ref1_drain}
C {lab_pin.sym} 620 210 0 1 {name=l55 sig_type=std_logic lab=ref1_drain}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 280 0 0 {name=MN_REF1 l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 280 650 280 {}
C {lab_pin.sym} 650 280 0 1 {name=l56 sig_type=std_logic lab=vss}
N 580 280 560 280 {}
C {lab_pin.sym} 560 280 0 0 {name=l57 sig_type=std_logic lab=ngate}
T {8 fingers at the replica's current density} 670 260 0 0 0.2 0.2 {}
N 620 310 620 355 {}
C {lab_pin.sym} 620 355 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -60 0 1 {name=l59 sig_type=std_logic lab=vdd}
N 1220 -60 1220 -30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP_VC l=1.5u w=10.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 0 1250 0 {}
C {lab_pin.sym} 1250 0 0 1 {name=l60 sig_type=std_logic lab=vdd}
N 1180 0 1160 0 {}
C {lab_pin.sym} 1160 0 0 0 {name=l61 sig_type=std_logic lab=pgate}
T {4 units} 1270 -20 0 0 0.2 0.2 {}
N 1220 30 1220 95 {lab=vcn}
N 1220 95 1220 110 {lab=vcn}
C {lab_pin.sym} 1220 70 0 1 {name=l62 sig_type=std_logic lab=vcn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 140 0 0 {name=MN_VC l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 140 1250 140 {}
C {lab_pin.sym} 1250 140 0 1 {name=l63 sig_type=std_logic lab=vss}
N 1180 140 1160 140 {}
N 1160 140 1160 95 {}
N 1160 95 1220 95 {}
T {one finger, at the pair's density} 1270 120 0 0 0.2 0.2 {}
N 1220 170 1220 250 {lab=vc_low}
C {lab_pin.sym} 1220 210 0 1 {name=l64 sig_type=std_logic lab=vc_low}
C {sg13g2_pr/rppd.sym} 1220 280 0 0 {name=R_VC w=0.5e-6 l=32e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {about 0.2 V above the cascode Vgs} 1270 260 0 0 0.2 0.2 {}
N 1220 310 1220 355 {}
C {lab_pin.sym} 1220 355 0 1 {name=l65 sig_type=std_logic lab=vss}
T {Start-up: kick pgate low until the mirror carries current} 1700 -250 0 0 0.4 0.4 {}
C {lab_pin.sym} 1820 -60 0 1 {name=l66 sig_type=std_logic lab=vdd}
N 1820 -60 1820 -30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MP_KICK l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1820 0 1850 0 {}
C {lab_pin.sym} 1850 0 0 1 {name=l67 sig_type=std_logic lab=vdd}
N 1780 0 1760 0 {}
C {lab_pin.sym} 1760 0 0 0 {name=l68 sig_type=std_logic lab=pdi}
T {weak pull-up, off in power-down} 1870 -20 0 0 0.2 0.2 {}
N 1820 30 1820 110 {lab=kick}
C {lab_pin.sym} 1820 70 0 1 {name=l69 sig_type=std_logic lab=kick}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 140 0 0 {name=MN_SENSE l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1820 140 1850 140 {}
C {lab_pin.sym} 1850 140 0 1 {name=l70 sig_type=std_logic lab=vss}
N 1780 140 1760 140 {}
C {lab_pin.sym} 1760 140 0 0 {name=l71 sig_type=std_logic lab=running}
T {releases the kick once the mirror runs} 1870 120 0 0 0.2 0.2 {}
N 1820 170 1820 215 {}
C {lab_pin.sym} 1820 215 0 1 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 -60 0 1 {name=l73 sig_type=std_logic lab=pgate}
N 2320 -60 2320 -30 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 0 {name=MN_KICK l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2320 0 2350 0 {}
C {lab_pin.sym} 2350 0 0 1 {name=l74 sig_type=std_logic lab=vss}
N 2280 0 2260 0 {}
C {lab_pin.sym} 2260 0 0 0 {name=l75 sig_type=std_logic lab=kick}
T {pulls pgate down; a kick into ngate stalls behind the cascodes} 2370 -20 0 0 0.2 0.2 {}
N 2320 30 2320 75 {}
C {lab_pin.sym} 2320 75 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 -60 0 1 {name=l77 sig_type=std_logic lab=vdd}
N 2820 -60 2820 -30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MP_RUN l=1.5u w=10.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2820 0 2850 0 {}
C {lab_pin.sym} 2850 0 0 1 {name=l78 sig_type=std_logic lab=vdd}
N 2780 0 2760 0 {}
C {lab_pin.sym} 2760 0 0 0 {name=l79 sig_type=std_logic lab=pgate}
T {4 units} 2870 -20 0 0 0.2 0.2 {}
N 2820 30 2820 110 {lab=running}
C {lab_pin.sym} 2820 70 0 1 {name=l80 sig_type=std_logic lab=running}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 140 0 0 {name=MN_RUN_LOAD l=14u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2820 140 2850 140 {}
C {lab_pin.sym} 2850 140 0 1 {name=l81 sig_type=std_logic lab=vss}
N 2780 140 2760 140 {}
C {lab_pin.sym} 2760 140 0 0 {name=l82 sig_type=std_logic lab=en}
T {narrow and long: its gate is on vdd, so it must stay below 4 units at ss, 1.32 V, 0 C} 2870 120 0 0 0.2 0.2 {}
N 2820 170 2820 215 {}
C {lab_pin.sym} 2820 215 0 1 {name=l83 sig_type=std_logic lab=vss}
N 2620 110 2620 70 {lab=running}
N 2620 70 2820 70 {lab=running}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 140 0 0 {name=MN_RUN_HOLD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2620 140 2650 140 {}
C {lab_pin.sym} 2650 140 0 1 {name=l277 sig_type=std_logic lab=vss}
N 2580 140 2560 140 {}
C {lab_pin.sym} 2560 140 0 0 {name=l278 sig_type=std_logic lab=pdi}
T {running low in power-down} 2330 180 0 0 0.2 0.2 {}
N 2620 170 2620 215 {}
C {lab_pin.sym} 2620 215 0 1 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 -60 0 1 {name=l84 sig_type=std_logic lab=kick}
N 3320 -60 3320 -30 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 0 0 0 {name=MN_KICK_HOLD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3320 0 3350 0 {}
C {lab_pin.sym} 3350 0 0 1 {name=l85 sig_type=std_logic lab=vss}
N 3280 0 3260 0 {}
C {lab_pin.sym} 3260 0 0 0 {name=l86 sig_type=std_logic lab=pdi}
T {no kick in power-down} 3370 -20 0 0 0.2 0.2 {}
N 3320 30 3320 75 {}
C {lab_pin.sym} 3320 75 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3820 -60 0 1 {name=l88 sig_type=std_logic lab=vdd}
N 3820 -60 3820 -30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 0 0 0 {name=MP_HOLD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3820 0 3850 0 {}
C {lab_pin.sym} 3850 0 0 1 {name=l89 sig_type=std_logic lab=vdd}
N 3780 0 3760 0 {}
C {lab_pin.sym} 3760 0 0 0 {name=l90 sig_type=std_logic lab=en}
T {mirror off in power-down} 3870 -20 0 0 0.2 0.2 {}
N 3820 30 3820 75 {}
C {lab_pin.sym} 3820 75 0 1 {name=l91 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 4320 -60 0 1 {name=l92 sig_type=std_logic lab=ngate}
N 4320 -60 4320 -30 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 0 0 0 {name=MN_HOLD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4320 0 4350 0 {}
C {lab_pin.sym} 4350 0 0 1 {name=l93 sig_type=std_logic lab=vss}
N 4280 0 4260 0 {}
C {lab_pin.sym} 4260 0 0 0 {name=l94 sig_type=std_logic lab=pdi}
T {zero-current state in power-down} 4370 -20 0 0 0.2 0.2 {}
N 4320 30 4320 75 {}
C {lab_pin.sym} 4320 75 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4820 -60 0 1 {name=l96 sig_type=std_logic lab=vcn}
N 4820 -60 4820 -30 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 0 0 0 {name=MN_HOLD_VC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4820 0 4850 0 {}
C {lab_pin.sym} 4850 0 0 1 {name=l97 sig_type=std_logic lab=vss}
N 4780 0 4760 0 {}
C {lab_pin.sym} 4760 0 0 0 {name=l98 sig_type=std_logic lab=pdi}
N 4820 30 4820 75 {}
C {lab_pin.sym} 4820 75 0 1 {name=l99 sig_type=std_logic lab=vss}
T {Unit sink and the gate of the replica pull-ups, vdd less about 0.2 V} -100 950 0 0 0.4 0.4 {}
C {lab_pin.sym} 20 1140 0 1 {name=l100 sig_type=std_logic lab=vdd}
N 20 1140 20 1170 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MP_SD l=1.5u w=5.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 1200 50 1200 {}
C {lab_pin.sym} 50 1200 0 1 {name=l101 sig_type=std_logic lab=vdd}
N -20 1200 -40 1200 {}
C {lab_pin.sym} -40 1200 0 0 {name=l102 sig_type=std_logic lab=pgate}
T {two units} 70 1180 0 0 0.2 0.2 {}
N 20 1230 20 1295 {lab=sink_gate}
N 20 1295 20 1310 {lab=sink_gate}
C {lab_pin.sym} 20 1270 0 1 {name=l103 sig_type=std_logic lab=sink_gate}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1340 0 0 {name=MN_SD l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 1340 50 1340 {}
C {lab_pin.sym} 50 1340 0 1 {name=l104 sig_type=std_logic lab=vss}
N -20 1340 -40 1340 {}
N -40 1340 -40 1295 {}
N -40 1295 20 1295 {}
T {long L, so the sinks follow at any Vds} 70 1320 0 0 0.2 0.2 {}
N 20 1370 20 1415 {}
C {lab_pin.sym} 20 1415 0 1 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1140 0 1 {name=l106 sig_type=std_logic lab=vdd}
N 620 1140 620 1170 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MP_BD l=0.25u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 1200 650 1200 {}
C {lab_pin.sym} 650 1200 0 1 {name=l107 sig_type=std_logic lab=vdd}
N 580 1200 560 1200 {}
N 560 1200 560 1245 {}
N 560 1245 620 1245 {}
T {4 units at MP_CG's density} 670 1180 0 0 0.2 0.2 {}
N 620 1230 620 1245 {lab=bp_top}
N 620 1245 620 1310 {lab=bp_top}
C {lab_pin.sym} 620 1270 0 1 {name=l108 sig_type=std_logic lab=bp_top}
C {sg13g2_pr/rppd.sym} 620 1340 0 0 {name=R_BP w=0.5e-6 l=42.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {4 units across it set vdd - V(rep_top)} 670 1320 0 0 0.2 0.2 {}
N 620 1370 620 1450 {lab=vbp}
C {lab_pin.sym} 620 1410 0 1 {name=l109 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1480 0 0 {name=MN_BP_EN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 1480 650 1480 {}
C {lab_pin.sym} 650 1480 0 1 {name=l110 sig_type=std_logic lab=vss}
N 580 1480 560 1480 {}
C {lab_pin.sym} 560 1480 0 0 {name=l111 sig_type=std_logic lab=en}
N 620 1510 620 1590 {lab=bp_low}
C {lab_pin.sym} 620 1550 0 1 {name=l112 sig_type=std_logic lab=bp_low}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1620 0 0 {name=MN_BP_SINK l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 1620 650 1620 {}
C {lab_pin.sym} 650 1620 0 1 {name=l113 sig_type=std_logic lab=vss}
N 580 1620 560 1620 {}
C {lab_pin.sym} 560 1620 0 0 {name=l114 sig_type=std_logic lab=sink_gate}
T {2 units of MN_SD} 670 1600 0 0 0.2 0.2 {}
N 620 1650 620 1695 {}
C {lab_pin.sym} 620 1695 0 1 {name=l115 sig_type=std_logic lab=vss}
T {Stage replica: M1 and M2 units at M1's density, M2's replica in saturation} 1200 950 0 0 0.4 0.4 {}
C {lab_pin.sym} 1320 1140 0 1 {name=l116 sig_type=std_logic lab=vdd}
N 1320 1140 1320 1170 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1200 0 0 {name=MP_LEG_FIX l=1.5u w=46.8u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1320 1200 1350 1200 {}
C {lab_pin.sym} 1350 1200 0 1 {name=l117 sig_type=std_logic lab=vdd}
N 1280 1200 1260 1200 {}
C {lab_pin.sym} 1260 1200 0 0 {name=l118 sig_type=std_logic lab=pgate}
T {16 units of stage current and 2 for the sink} 1370 1180 0 0 0.2 0.2 {}
N 1320 1230 1320 1310 {lab=rep_top}
C {lab_pin.sym} 1320 1270 0 1 {name=l119 sig_type=std_logic lab=rep_top}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1340 0 0 {name=MN_REP_CAS l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320 1340 1350 1340 {}
C {lab_pin.sym} 1350 1340 0 1 {name=l120 sig_type=std_logic lab=vss}
N 1280 1340 1260 1340 {}
C {lab_pin.sym} 1260 1340 0 0 {name=l121 sig_type=std_logic lab=vcas}
T {M2 replica, gate on vcas, so rep_mid follows d1} 1370 1320 0 0 0.2 0.2 {}
N 1320 1370 1320 1450 {lab=rep_mid}
C {lab_pin.sym} 1320 1410 0 1 {name=l122 sig_type=std_logic lab=rep_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1480 0 0 {name=MN_REP_PA l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320 1480 1350 1480 {}
C {lab_pin.sym} 1350 1480 0 1 {name=l123 sig_type=std_logic lab=vss}
N 1280 1480 1260 1480 {}
C {lab_pin.sym} 1260 1480 0 0 {name=l124 sig_type=std_logic lab=vrep_pa}
T {M1 replica, 20:1; 8 fingers against mismatch} 1370 1460 0 0 0.2 0.2 {}
N 1320 1510 1320 1555 {}
C {lab_pin.sym} 1320 1555 0 1 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 1140 0 1 {name=l126 sig_type=std_logic lab=vdd}
N 1920 1140 1920 1170 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1200 0 0 {name=MP_LEG0 l=1.5u w=10.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1920 1200 1950 1200 {}
C {lab_pin.sym} 1950 1200 0 1 {name=l127 sig_type=std_logic lab=vdd}
N 1880 1200 1860 1200 {}
C {lab_pin.sym} 1860 1200 0 0 {name=l128 sig_type=std_logic lab=pgate}
T {4 units} 1970 1180 0 0 0.2 0.2 {}
N 1920 1230 1920 1310 {lab=leg0}
C {lab_pin.sym} 1920 1270 0 1 {name=l129 sig_type=std_logic lab=leg0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1340 0 0 {name=MP_SW0 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1920 1340 1950 1340 {}
C {lab_pin.sym} 1950 1340 0 1 {name=l130 sig_type=std_logic lab=vdd}
N 1880 1340 1860 1340 {}
C {lab_pin.sym} 1860 1340 0 0 {name=l131 sig_type=std_logic lab=code0_n}
N 1920 1370 1920 1415 {}
C {lab_pin.sym} 1920 1415 0 1 {name=l132 sig_type=std_logic lab=rep_top}
C {lab_pin.sym} 2420 1140 0 1 {name=l133 sig_type=std_logic lab=vdd}
N 2420 1140 2420 1170 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1200 0 0 {name=MP_LEG1 l=1.5u w=20.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 1200 2450 1200 {}
C {lab_pin.sym} 2450 1200 0 1 {name=l134 sig_type=std_logic lab=vdd}
N 2380 1200 2360 1200 {}
C {lab_pin.sym} 2360 1200 0 0 {name=l135 sig_type=std_logic lab=pgate}
T {8 units} 2470 1180 0 0 0.2 0.2 {}
N 2420 1230 2420 1310 {lab=leg1}
C {lab_pin.sym} 2420 1270 0 1 {name=l136 sig_type=std_logic lab=leg1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1340 0 0 {name=MP_SW1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 1340 2450 1340 {}
C {lab_pin.sym} 2450 1340 0 1 {name=l137 sig_type=std_logic lab=vdd}
N 2380 1340 2360 1340 {}
C {lab_pin.sym} 2360 1340 0 0 {name=l138 sig_type=std_logic lab=code1_n}
N 2420 1370 2420 1415 {}
C {lab_pin.sym} 2420 1415 0 1 {name=l139 sig_type=std_logic lab=rep_top}
C {lab_pin.sym} 2920 1140 0 1 {name=l140 sig_type=std_logic lab=vdd}
N 2920 1140 2920 1170 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 1200 0 0 {name=MP_LEG2 l=1.5u w=41.6u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2920 1200 2950 1200 {}
C {lab_pin.sym} 2950 1200 0 1 {name=l141 sig_type=std_logic lab=vdd}
N 2880 1200 2860 1200 {}
C {lab_pin.sym} 2860 1200 0 0 {name=l142 sig_type=std_logic lab=pgate}
T {16 units} 2970 1180 0 0 0.2 0.2 {}
N 2920 1230 2920 1310 {lab=leg2}
C {lab_pin.sym} 2920 1270 0 1 {name=l143 sig_type=std_logic lab=leg2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 1340 0 0 {name=MP_SW2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2920 1340 2950 1340 {}
C {lab_pin.sym} 2950 1340 0 1 {name=l144 sig_type=std_logic lab=vdd}
N 2880 1340 2860 1340 {}
C {lab_pin.sym} 2860 1340 0 0 {name=l145 sig_type=std_logic lab=code2_n}
N 2920 1370 2920 1415 {}
C {lab_pin.sym} 2920 1415 0 1 {name=l146 sig_type=std_logic lab=rep_top}
C {lab_pin.sym} 3420 1140 0 1 {name=l147 sig_type=std_logic lab=rep_top}
N 3420 1140 3420 1170 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 1200 0 0 {name=MP_CG l=0.25u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3420 1200 3450 1200 {}
C {lab_pin.sym} 3450 1200 0 1 {name=l148 sig_type=std_logic lab=vdd}
N 3380 1200 3360 1200 {}
C {lab_pin.sym} 3360 1200 0 0 {name=l149 sig_type=std_logic lab=vbp}
T {common gate: passes the excess into vrep_pa} 3470 1180 0 0 0.2 0.2 {}
N 3420 1230 3420 1310 {lab=vrep_pa}
C {lab_pin.sym} 3420 1270 0 1 {name=l150 sig_type=std_logic lab=vrep_pa}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 1340 0 0 {name=MN_SINK_PA l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3420 1340 3450 1340 {}
C {lab_pin.sym} 3450 1340 0 1 {name=l151 sig_type=std_logic lab=vss}
N 3380 1340 3360 1340 {}
C {lab_pin.sym} 3360 1340 0 0 {name=l152 sig_type=std_logic lab=sink_gate}
T {takes back the two sink units} 3470 1320 0 0 0.2 0.2 {}
N 3420 1370 3420 1415 {}
C {lab_pin.sym} 3420 1415 0 1 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3920 1140 0 1 {name=l154 sig_type=std_logic lab=vrep_pa}
N 3920 1140 3920 1170 {}
C {sg13g2_pr/cap_cmim.sym} 3920 1200 0 0 {name=C_REP_PA model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
T {RF ground behind Rg2} 3970 1180 0 0 0.2 0.2 {}
N 3920 1230 3920 1275 {}
C {lab_pin.sym} 3920 1275 0 1 {name=l155 sig_type=std_logic lab=vss}
T {Driver replica: M3 and M4 units at M3's density} -100 2150 0 0 0.4 0.4 {}
C {lab_pin.sym} 20 2340 0 1 {name=l156 sig_type=std_logic lab=vdd}
N 20 2340 20 2370 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MP_LEG_DRV l=1.5u w=104u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 2400 50 2400 {}
C {lab_pin.sym} 50 2400 0 1 {name=l157 sig_type=std_logic lab=vdd}
N -20 2400 -40 2400 {}
C {lab_pin.sym} -40 2400 0 0 {name=l158 sig_type=std_logic lab=pgate}
T {38 units of driver current and 2 for the sink} 70 2380 0 0 0.2 0.2 {}
N 20 2430 20 2510 {lab=drv_top}
C {lab_pin.sym} 20 2470 0 1 {name=l159 sig_type=std_logic lab=drv_top}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2540 0 0 {name=MN_REP_DCAS l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 2540 50 2540 {}
C {lab_pin.sym} 50 2540 0 1 {name=l160 sig_type=std_logic lab=vss}
N -20 2540 -40 2540 {}
C {lab_pin.sym} -40 2540 0 0 {name=l161 sig_type=std_logic lab=vcas}
T {M4 replica, gate on vcas} 70 2520 0 0 0.2 0.2 {}
N 20 2570 20 2650 {lab=drv_mid}
C {lab_pin.sym} 20 2610 0 1 {name=l162 sig_type=std_logic lab=drv_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2680 0 0 {name=MN_REP_DRV l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 2680 50 2680 {}
C {lab_pin.sym} 50 2680 0 1 {name=l163 sig_type=std_logic lab=vss}
N -20 2680 -40 2680 {}
C {lab_pin.sym} -40 2680 0 0 {name=l164 sig_type=std_logic lab=vrep_drv}
T {M3 replica, 10:1} 70 2660 0 0 0.2 0.2 {}
N 20 2710 20 2755 {}
C {lab_pin.sym} 20 2755 0 1 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 2340 0 1 {name=l166 sig_type=std_logic lab=drv_top}
N 620 2340 620 2370 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2400 0 0 {name=MP_CG_DRV l=0.25u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 2400 650 2400 {}
C {lab_pin.sym} 650 2400 0 1 {name=l167 sig_type=std_logic lab=vdd}
N 580 2400 560 2400 {}
C {lab_pin.sym} 560 2400 0 0 {name=l168 sig_type=std_logic lab=vbp}
T {as MP_CG} 670 2380 0 0 0.2 0.2 {}
N 620 2430 620 2510 {lab=vrep_drv}
C {lab_pin.sym} 620 2470 0 1 {name=l169 sig_type=std_logic lab=vrep_drv}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2540 0 0 {name=MN_SINK_DRV l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 2540 650 2540 {}
C {lab_pin.sym} 650 2540 0 1 {name=l170 sig_type=std_logic lab=vss}
N 580 2540 560 2540 {}
C {lab_pin.sym} 560 2540 0 0 {name=l171 sig_type=std_logic lab=sink_gate}
N 620 2570 620 2615 {}
C {lab_pin.sym} 620 2615 0 1 {name=l172 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 2340 0 1 {name=l173 sig_type=std_logic lab=vrep_drv}
N 1120 2340 1120 2370 {}
C {sg13g2_pr/cap_cmim.sym} 1120 2400 0 0 {name=C_REP_DRV1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
T {RF ground behind Rg1} 1170 2380 0 0 0.2 0.2 {}
N 1120 2430 1120 2475 {}
C {lab_pin.sym} 1120 2475 0 1 {name=l174 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 2340 0 1 {name=l175 sig_type=std_logic lab=vrep_drv}
N 1620 2340 1620 2370 {}
C {sg13g2_pr/cap_cmim.sym} 1620 2400 0 0 {name=C_REP_DRV2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
N 1620 2430 1620 2475 {}
C {lab_pin.sym} 1620 2475 0 1 {name=l176 sig_type=std_logic lab=vss}
T {Start-up boost of the replica gates, off short of their final values} 2100 2150 0 0 0.4 0.4 {}
C {lab_pin.sym} 2220 2340 0 1 {name=l177 sig_type=std_logic lab=vdd}
N 2220 2340 2220 2370 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 2400 0 0 {name=MP_BOOST_REF l=1.5u w=5.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2220 2400 2250 2400 {}
C {lab_pin.sym} 2250 2400 0 1 {name=l178 sig_type=std_logic lab=vdd}
N 2180 2400 2160 2400 {}
C {lab_pin.sym} 2160 2400 0 0 {name=l179 sig_type=std_logic lab=pgate}
T {two units; half the code-0 density, so it never fights} 2270 2380 0 0 0.2 0.2 {}
N 2220 2430 2220 2510 {lab=boost_gate}
C {lab_pin.sym} 2220 2470 0 1 {name=l180 sig_type=std_logic lab=boost_gate}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2540 0 0 {name=MN_BOOST_SENSE l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2220 2540 2250 2540 {}
C {lab_pin.sym} 2250 2540 0 1 {name=l181 sig_type=std_logic lab=vss}
N 2180 2540 2160 2540 {}
C {lab_pin.sym} 2160 2540 0 0 {name=l182 sig_type=std_logic lab=vrep_pa}
N 2220 2570 2220 2615 {}
C {lab_pin.sym} 2220 2615 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 2340 0 1 {name=l184 sig_type=std_logic lab=vdd}
N 2720 2340 2720 2370 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2400 0 0 {name=MN_BOOST l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2720 2400 2750 2400 {}
C {lab_pin.sym} 2750 2400 0 1 {name=l185 sig_type=std_logic lab=vss}
N 2680 2400 2660 2400 {}
C {lab_pin.sym} 2660 2400 0 0 {name=l186 sig_type=std_logic lab=boost_gate}
T {follower} 2770 2380 0 0 0.2 0.2 {}
N 2720 2430 2720 2475 {}
C {lab_pin.sym} 2720 2475 0 1 {name=l187 sig_type=std_logic lab=vrep_pa}
C {lab_pin.sym} 3220 2340 0 1 {name=l188 sig_type=std_logic lab=boost_gate}
N 3220 2340 3220 2370 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 2400 0 0 {name=MN_BOOST_HOLD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3220 2400 3250 2400 {}
C {lab_pin.sym} 3250 2400 0 1 {name=l189 sig_type=std_logic lab=vss}
N 3180 2400 3160 2400 {}
C {lab_pin.sym} 3160 2400 0 0 {name=l190 sig_type=std_logic lab=pdi}
N 3220 2430 3220 2475 {}
C {lab_pin.sym} 3220 2475 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3720 2340 0 1 {name=l192 sig_type=std_logic lab=vdd}
N 3720 2340 3720 2370 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 2400 0 0 {name=MP_BOOSTD_REF l=1.5u w=36.4u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3720 2400 3750 2400 {}
C {lab_pin.sym} 3750 2400 0 1 {name=l193 sig_type=std_logic lab=vdd}
N 3680 2400 3660 2400 {}
C {lab_pin.sym} 3660 2400 0 0 {name=l194 sig_type=std_logic lab=pgate}
T {14 units, 70% of the driver replica's density} 3770 2380 0 0 0.2 0.2 {}
N 3720 2430 3720 2510 {lab=boostd_gate}
C {lab_pin.sym} 3720 2470 0 1 {name=l195 sig_type=std_logic lab=boostd_gate}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 2540 0 0 {name=MN_BOOSTD_SENSE l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3720 2540 3750 2540 {}
C {lab_pin.sym} 3750 2540 0 1 {name=l196 sig_type=std_logic lab=vss}
N 3680 2540 3660 2540 {}
C {lab_pin.sym} 3660 2540 0 0 {name=l197 sig_type=std_logic lab=vrep_drv}
N 3720 2570 3720 2615 {}
C {lab_pin.sym} 3720 2615 0 1 {name=l198 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 2340 0 1 {name=l199 sig_type=std_logic lab=vdd}
N 4220 2340 4220 2370 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 2400 0 0 {name=MN_BOOSTD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4220 2400 4250 2400 {}
C {lab_pin.sym} 4250 2400 0 1 {name=l200 sig_type=std_logic lab=vss}
N 4180 2400 4160 2400 {}
C {lab_pin.sym} 4160 2400 0 0 {name=l201 sig_type=std_logic lab=boostd_gate}
T {follower} 4270 2380 0 0 0.2 0.2 {}
N 4220 2430 4220 2475 {}
C {lab_pin.sym} 4220 2475 0 1 {name=l202 sig_type=std_logic lab=vrep_drv}
C {lab_pin.sym} 4720 2340 0 1 {name=l203 sig_type=std_logic lab=boostd_gate}
N 4720 2340 4720 2370 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 2400 0 0 {name=MN_BOOSTD_HOLD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4720 2400 4750 2400 {}
C {lab_pin.sym} 4750 2400 0 1 {name=l204 sig_type=std_logic lab=vss}
N 4680 2400 4660 2400 {}
C {lab_pin.sym} 4660 2400 0 0 {name=l205 sig_type=std_logic lab=pdi}
N 4720 2430 4720 2475 {}
C {lab_pin.sym} 4720 2475 0 1 {name=l206 sig_type=std_logic lab=vss}
T {vcas: up at once on enable, down at least 50 ns after the gate clamps on power-down} -100 3350 0 0 0.4 0.4 {}
C {lab_pin.sym} 20 3540 0 1 {name=l207 sig_type=std_logic lab=vdd}
N 20 3540 20 3570 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=MP_DLY l=0.18u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 3600 50 3600 {}
C {lab_pin.sym} 50 3600 0 1 {name=l208 sig_type=std_logic lab=vdd}
N -20 3600 -40 3600 {}
C {lab_pin.sym} -40 3600 0 0 {name=l209 sig_type=std_logic lab=en}
T {charges the delay in power-down} 70 3580 0 0 0.2 0.2 {}
N 20 3630 20 3710 {lab=dly_top}
C {lab_pin.sym} 20 3670 0 1 {name=l210 sig_type=std_logic lab=dly_top}
C {sg13g2_pr/rppd.sym} 20 3740 0 0 {name=R_DLY1 w=0.5e-6 l=48.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {eight segments, about 80 kohm} 70 3720 0 0 0.2 0.2 {}
N 20 3770 20 3850 {lab=dly_r1}
C {lab_pin.sym} 20 3810 0 1 {name=l211 sig_type=std_logic lab=dly_r1}
C {sg13g2_pr/rppd.sym} 20 3880 0 0 {name=R_DLY2 w=0.5e-6 l=48.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 20 3910 20 3990 {lab=dly_r2}
C {lab_pin.sym} 20 3950 0 1 {name=l212 sig_type=std_logic lab=dly_r2}
C {sg13g2_pr/rppd.sym} 20 4020 0 0 {name=R_DLY3 w=0.5e-6 l=48.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 20 4050 20 4130 {lab=dly_r3}
C {lab_pin.sym} 20 4090 0 1 {name=l213 sig_type=std_logic lab=dly_r3}
C {sg13g2_pr/rppd.sym} 20 4160 0 0 {name=R_DLY4 w=0.5e-6 l=48.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 20 4190 20 4270 {lab=dly_r4}
C {lab_pin.sym} 20 4230 0 1 {name=l214 sig_type=std_logic lab=dly_r4}
C {sg13g2_pr/rppd.sym} 20 4300 0 0 {name=R_DLY5 w=0.5e-6 l=48.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 20 4330 20 4410 {lab=dly_r5}
C {lab_pin.sym} 20 4370 0 1 {name=l215 sig_type=std_logic lab=dly_r5}
C {sg13g2_pr/rppd.sym} 20 4440 0 0 {name=R_DLY6 w=0.5e-6 l=48.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 20 4470 20 4550 {lab=dly_r6}
C {lab_pin.sym} 20 4510 0 1 {name=l216 sig_type=std_logic lab=dly_r6}
C {sg13g2_pr/rppd.sym} 20 4580 0 0 {name=R_DLY7 w=0.5e-6 l=48.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 20 4610 20 4690 {lab=dly_r7}
C {lab_pin.sym} 20 4650 0 1 {name=l217 sig_type=std_logic lab=dly_r7}
C {sg13g2_pr/rppd.sym} 20 4720 0 0 {name=R_DLY8 w=0.5e-6 l=48.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 20 4750 20 4830 {lab=dly}
C {lab_pin.sym} 20 4790 0 1 {name=l218 sig_type=std_logic lab=dly}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4860 0 0 {name=MN_DLY l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 4860 50 4860 {}
C {lab_pin.sym} 50 4860 0 1 {name=l219 sig_type=std_logic lab=vss}
N -20 4860 -40 4860 {}
C {lab_pin.sym} -40 4860 0 0 {name=l220 sig_type=std_logic lab=en}
T {resets the delay at once on enable} 70 4840 0 0 0.2 0.2 {}
N 20 4890 20 4935 {}
C {lab_pin.sym} 20 4935 0 1 {name=l221 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 3540 0 1 {name=l222 sig_type=std_logic lab=dly}
N 620 3540 620 3570 {}
C {sg13g2_pr/cap_cmim.sym} 620 3600 0 0 {name=C_DLY model=cap_cmim w=21.6e-6 l=21.6e-6 m=1 spiceprefix=X}
T {with R_DLY, at least 50 ns at ff} 670 3580 0 0 0.2 0.2 {}
N 620 3630 620 3675 {}
C {lab_pin.sym} 620 3675 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 3540 0 1 {name=l224 sig_type=std_logic lab=vdd}
N 1120 3540 1120 3570 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 3600 0 0 {name=MP_DLYB1 l=0.18u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1120 3600 1150 3600 {}
C {lab_pin.sym} 1150 3600 0 1 {name=l225 sig_type=std_logic lab=vdd}
N 1080 3600 1060 3600 {}
C {lab_pin.sym} 1060 3600 0 0 {name=l226 sig_type=std_logic lab=dly}
N 1120 3630 1120 3710 {lab=dly_n}
C {lab_pin.sym} 1120 3670 0 1 {name=l227 sig_type=std_logic lab=dly_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3740 0 0 {name=MN_DLYB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1120 3740 1150 3740 {}
C {lab_pin.sym} 1150 3740 0 1 {name=l228 sig_type=std_logic lab=vss}
N 1080 3740 1060 3740 {}
C {lab_pin.sym} 1060 3740 0 0 {name=l229 sig_type=std_logic lab=dly}
N 1120 3770 1120 3815 {}
C {lab_pin.sym} 1120 3815 0 1 {name=l230 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 3540 0 1 {name=l231 sig_type=std_logic lab=vdd}
N 1620 3540 1620 3570 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3600 0 0 {name=MP_DLYB2 l=0.18u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1620 3600 1650 3600 {}
C {lab_pin.sym} 1650 3600 0 1 {name=l232 sig_type=std_logic lab=vdd}
N 1580 3600 1560 3600 {}
C {lab_pin.sym} 1560 3600 0 0 {name=l233 sig_type=std_logic lab=dly_n}
N 1620 3630 1620 3710 {lab=vcas_off}
C {lab_pin.sym} 1620 3670 0 1 {name=l234 sig_type=std_logic lab=vcas_off}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3740 0 0 {name=MN_DLYB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 3740 1650 3740 {}
C {lab_pin.sym} 1650 3740 0 1 {name=l235 sig_type=std_logic lab=vss}
N 1580 3740 1560 3740 {}
C {lab_pin.sym} 1560 3740 0 0 {name=l236 sig_type=std_logic lab=dly_n}
N 1620 3770 1620 3815 {}
C {lab_pin.sym} 1620 3815 0 1 {name=l237 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 3540 0 1 {name=l238 sig_type=std_logic lab=vdd}
N 2120 3540 2120 3570 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3600 0 0 {name=MP_VCAS l=0.25u w=30u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2120 3600 2150 3600 {}
C {lab_pin.sym} 2150 3600 0 1 {name=l239 sig_type=std_logic lab=vdd}
N 2080 3600 2060 3600 {}
C {lab_pin.sym} 2060 3600 0 0 {name=l240 sig_type=std_logic lab=vcas_off}
T {vcas switch, low drop at the RF ground's charge} 2170 3580 0 0 0.2 0.2 {}
N 2120 3630 2120 3710 {lab=vcas}
C {lab_pin.sym} 2120 3670 0 1 {name=l241 sig_type=std_logic lab=vcas}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3740 0 0 {name=MN_VCAS l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2120 3740 2150 3740 {}
C {lab_pin.sym} 2150 3740 0 1 {name=l242 sig_type=std_logic lab=vss}
N 2080 3740 2060 3740 {}
C {lab_pin.sym} 2060 3740 0 0 {name=l243 sig_type=std_logic lab=vcas_off}
N 2120 3770 2120 3815 {}
C {lab_pin.sym} 2120 3815 0 1 {name=l244 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 3540 0 1 {name=l245 sig_type=std_logic lab=vdd}
N 2720 3540 2720 3570 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 3600 0 0 {name=MP_VOK1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2720 3600 2750 3600 {}
C {lab_pin.sym} 2750 3600 0 1 {name=l246 sig_type=std_logic lab=vdd}
N 2680 3600 2660 3600 {}
C {lab_pin.sym} 2660 3600 0 0 {name=l247 sig_type=std_logic lab=vcas}
T {trips near vdd} 2770 3580 0 0 0.2 0.2 {}
N 2720 3630 2720 3710 {lab=vcas_low}
C {lab_pin.sym} 2720 3670 0 1 {name=l248 sig_type=std_logic lab=vcas_low}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 3740 0 0 {name=MN_VOK1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2720 3740 2750 3740 {}
C {lab_pin.sym} 2750 3740 0 1 {name=l249 sig_type=std_logic lab=vss}
N 2680 3740 2660 3740 {}
C {lab_pin.sym} 2660 3740 0 0 {name=l250 sig_type=std_logic lab=vcas}
N 2720 3770 2720 3815 {}
C {lab_pin.sym} 2720 3815 0 1 {name=l251 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 3540 0 1 {name=l252 sig_type=std_logic lab=vdd}
N 3220 3540 3220 3570 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 3600 0 0 {name=MP_VOK2 l=0.18u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3220 3600 3250 3600 {}
C {lab_pin.sym} 3250 3600 0 1 {name=l253 sig_type=std_logic lab=vdd}
N 3180 3600 3160 3600 {}
C {lab_pin.sym} 3160 3600 0 0 {name=l254 sig_type=std_logic lab=vcas_low}
N 3220 3630 3220 3710 {lab=ok_top}
C {lab_pin.sym} 3220 3670 0 1 {name=l255 sig_type=std_logic lab=ok_top}
C {sg13g2_pr/rppd.sym} 3220 3740 0 0 {name=R_OK w=0.5e-6 l=48.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {filters vcas_ok} 3270 3720 0 0 0.2 0.2 {}
N 3220 3770 3220 3850 {lab=vcas_ok}
C {lab_pin.sym} 3220 3810 0 1 {name=l256 sig_type=std_logic lab=vcas_ok}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 3880 0 0 {name=MN_VOK2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3220 3880 3250 3880 {}
C {lab_pin.sym} 3250 3880 0 1 {name=l257 sig_type=std_logic lab=vss}
N 3180 3880 3160 3880 {}
C {lab_pin.sym} 3160 3880 0 0 {name=l258 sig_type=std_logic lab=vcas_low}
N 3220 3910 3220 3955 {}
C {lab_pin.sym} 3220 3955 0 1 {name=l259 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3820 3540 0 1 {name=l260 sig_type=std_logic lab=vcas_ok}
N 3820 3540 3820 3570 {}
C {sg13g2_pr/cap_cmim.sym} 3820 3600 0 0 {name=C_OK model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
N 3820 3630 3820 3675 {}
C {lab_pin.sym} 3820 3675 0 1 {name=l261 sig_type=std_logic lab=vss}
T {Gate clamps held until vcas is up} 4200 3350 0 0 0.4 0.4 {}
C {lab_pin.sym} 4320 3540 0 1 {name=l262 sig_type=std_logic lab=vdd}
N 4320 3540 4320 3570 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 3600 0 0 {name=MP_GC1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4320 3600 4350 3600 {}
C {lab_pin.sym} 4350 3600 0 1 {name=l263 sig_type=std_logic lab=vdd}
N 4280 3600 4260 3600 {}
C {lab_pin.sym} 4260 3600 0 0 {name=l264 sig_type=std_logic lab=en}
N 4320 3630 4320 3675 {}
C {lab_pin.sym} 4320 3675 0 1 {name=l265 sig_type=std_logic lab=gclamp}
C {lab_pin.sym} 4820 3540 0 1 {name=l266 sig_type=std_logic lab=vdd}
N 4820 3540 4820 3570 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 3600 0 0 {name=MP_GC2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4820 3600 4850 3600 {}
C {lab_pin.sym} 4850 3600 0 1 {name=l267 sig_type=std_logic lab=vdd}
N 4780 3600 4760 3600 {}
C {lab_pin.sym} 4760 3600 0 0 {name=l268 sig_type=std_logic lab=vcas_ok}
N 4820 3630 4820 3675 {}
C {lab_pin.sym} 4820 3675 0 1 {name=l269 sig_type=std_logic lab=gclamp}
C {lab_pin.sym} 5320 3540 0 1 {name=l270 sig_type=std_logic lab=gclamp}
N 5320 3540 5320 3570 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5300 3600 0 0 {name=MN_GC1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5320 3600 5350 3600 {}
C {lab_pin.sym} 5350 3600 0 1 {name=l271 sig_type=std_logic lab=vss}
N 5280 3600 5260 3600 {}
C {lab_pin.sym} 5260 3600 0 0 {name=l272 sig_type=std_logic lab=en}
N 5320 3630 5320 3710 {lab=gc_mid}
C {lab_pin.sym} 5320 3670 0 1 {name=l273 sig_type=std_logic lab=gc_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 5300 3740 0 0 {name=MN_GC2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5320 3740 5350 3740 {}
C {lab_pin.sym} 5350 3740 0 1 {name=l274 sig_type=std_logic lab=vss}
N 5280 3740 5260 3740 {}
C {lab_pin.sym} 5260 3740 0 0 {name=l275 sig_type=std_logic lab=vcas_ok}
N 5320 3770 5320 3815 {}
C {lab_pin.sym} 5320 3815 0 1 {name=l276 sig_type=std_logic lab=vss}

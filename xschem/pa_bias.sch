v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias cell} -400 -400 0 0 0.6 0.6 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=pd}
C {ipin.sym} -400 120 0 0 {name=p4 lab=bias_code0}
C {ipin.sym} -400 160 0 0 {name=p5 lab=bias_code1}
C {ipin.sym} -400 200 0 0 {name=p6 lab=bias_code2}
C {opin.sym} -400 240 0 0 {name=p7 lab=vrep_drv}
C {opin.sym} -400 280 0 0 {name=p8 lab=vrep_pa}
C {opin.sym} -400 320 0 0 {name=p9 lab=vcas}
C {opin.sym} -400 360 0 0 {name=p10 lab=gclamp}
T {Local inverters} -100 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MP_PD1 l=0.18u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L 0.18u, a third of the minimum-L leakage} 270 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 140 0 0 {name=MN_PD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum; drives about 16 um of gates} 270 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MP_PD2 l=0.18u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L 0.18u for leakage} 870 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 140 0 0 {name=MN_PD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum; light load} 870 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 420 0 0 {name=MP_CODE0 l=0.18u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum; static code, one switch gate} 270 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 560 0 0 {name=MN_CODE0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 270 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 420 0 0 {name=MP_CODE1 l=0.18u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum; static code, one switch gate} 870 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 560 0 0 {name=MN_CODE1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 870 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 420 0 0 {name=MP_CODE2 l=0.18u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum; static code, one switch gate} 1470 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 560 0 0 {name=MN_CODE2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 1470 550 0 0 0.2 0.2 {}
N 80 0 40 0 {}
N 40 0 40 70 {}
N 40 70 40 140 {}
N 40 140 80 140 {}
N 120 30 120 70 {}
N 120 70 120 110 {}
N 120 0 210 0 {}
C {lab_pin.sym} 210 0 0 1 {name=l1 sig_type=std_logic lab=vdd}
N 120 140 210 140 {}
C {lab_pin.sym} 210 140 0 1 {name=l2 sig_type=std_logic lab=vss}
N 40 70 0 70 {}
C {lab_pin.sym} 0 70 0 0 {name=l3 sig_type=std_logic lab=pd}
N 680 0 640 0 {}
N 640 0 640 70 {}
N 640 70 640 140 {}
N 640 140 680 140 {}
N 720 30 720 70 {}
N 720 70 720 110 {}
N 720 0 810 0 {}
C {lab_pin.sym} 810 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
N 720 140 810 140 {}
C {lab_pin.sym} 810 140 0 1 {name=l5 sig_type=std_logic lab=vss}
N 120 70 400 70 {}
N 400 70 640 70 {}
C {lab_wire.sym} 400 70 0 0 {name=l6 sig_type=std_logic lab=en}
N 720 70 820 70 {}
C {lab_pin.sym} 820 70 0 1 {name=l7 sig_type=std_logic lab=pdi}
N 120 -30 120 -60 {}
N 720 -30 720 -60 {}
N 120 170 120 200 {}
N 720 170 720 200 {}
N 120 -60 720 -60 {}
N 720 -60 780 -60 {}
C {lab_pin.sym} 780 -60 0 1 {name=l8 sig_type=std_logic lab=vdd}
N 120 200 720 200 {}
N 720 200 780 200 {}
C {lab_pin.sym} 780 200 0 1 {name=l9 sig_type=std_logic lab=vss}
N 80 420 40 420 {}
N 40 420 40 490 {}
N 40 490 40 560 {}
N 40 560 80 560 {}
N 120 450 120 490 {}
N 120 490 120 530 {}
N 120 420 210 420 {}
C {lab_pin.sym} 210 420 0 1 {name=l10 sig_type=std_logic lab=vdd}
N 120 560 210 560 {}
C {lab_pin.sym} 210 560 0 1 {name=l11 sig_type=std_logic lab=vss}
N 40 490 0 490 {}
C {lab_pin.sym} 0 490 0 0 {name=l12 sig_type=std_logic lab=bias_code0}
N 120 490 220 490 {}
C {lab_pin.sym} 220 490 0 1 {name=l13 sig_type=std_logic lab=code0_n}
N 120 390 120 360 {}
N 120 590 120 620 {}
N 680 420 640 420 {}
N 640 420 640 490 {}
N 640 490 640 560 {}
N 640 560 680 560 {}
N 720 450 720 490 {}
N 720 490 720 530 {}
N 720 420 810 420 {}
C {lab_pin.sym} 810 420 0 1 {name=l14 sig_type=std_logic lab=vdd}
N 720 560 810 560 {}
C {lab_pin.sym} 810 560 0 1 {name=l15 sig_type=std_logic lab=vss}
N 640 490 600 490 {}
C {lab_pin.sym} 600 490 0 0 {name=l16 sig_type=std_logic lab=bias_code1}
N 720 490 820 490 {}
C {lab_pin.sym} 820 490 0 1 {name=l17 sig_type=std_logic lab=code1_n}
N 720 390 720 360 {}
N 720 590 720 620 {}
N 1280 420 1240 420 {}
N 1240 420 1240 490 {}
N 1240 490 1240 560 {}
N 1240 560 1280 560 {}
N 1320 450 1320 490 {}
N 1320 490 1320 530 {}
N 1320 420 1410 420 {}
C {lab_pin.sym} 1410 420 0 1 {name=l18 sig_type=std_logic lab=vdd}
N 1320 560 1410 560 {}
C {lab_pin.sym} 1410 560 0 1 {name=l19 sig_type=std_logic lab=vss}
N 1240 490 1200 490 {}
C {lab_pin.sym} 1200 490 0 0 {name=l20 sig_type=std_logic lab=bias_code2}
N 1320 490 1420 490 {}
C {lab_pin.sym} 1420 490 0 1 {name=l21 sig_type=std_logic lab=code2_n}
N 1320 390 1320 360 {}
N 1320 590 1320 620 {}
N 120 360 720 360 {}
N 720 360 1320 360 {}
N 1320 360 1380 360 {}
C {lab_pin.sym} 1380 360 0 1 {name=l22 sig_type=std_logic lab=vdd}
N 120 620 720 620 {}
N 720 620 1320 620 {}
N 1320 620 1380 620 {}
C {lab_pin.sym} 1380 620 0 1 {name=l23 sig_type=std_logic lab=vss}
T {Beta multiplier} 1900 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 300 0 1 {name=MN_REF1 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1x side; long L because short NMOS lose to DIBL} 2170 290 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 300 0 0 {name=MN_REF2 l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4x side, so gm of MN_REF1 is 1/R_REF} 2910 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2760 420 0 0 {name=R_REF w=1.0e-6 l=19.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {about 5.1 kohm, 19 uA per branch at tt} 2930 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 0 0 0 {name=MP_REF1 l=0.5u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {four 1 um fingers, the mirror input of every leg} 2910 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 0 0 1 {name=MP_REF2 l=0.5u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MP_REF1} 2170 -10 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 140 0 0 {name=MN_REF_EN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {off in pd; cuts the leakage of the long-L pair (7 nA/um at ff_hot)} 2910 130 0 0 0.2 0.2 {}
N 2360 0 2670 0 {}
N 2670 0 2720 0 {}
N 2760 30 2760 70 {}
N 2760 70 2760 110 {}
N 2760 70 2670 70 {}
N 2670 70 2670 0 {}
C {lab_pin.sym} 2670 70 0 0 {name=l24 sig_type=std_logic lab=pgate}
N 2720 140 2680 140 {}
C {lab_pin.sym} 2680 140 0 0 {name=l25 sig_type=std_logic lab=en}
N 2760 170 2760 220 {}
N 2760 220 2760 270 {}
C {lab_pin.sym} 2760 220 0 1 {name=l26 sig_type=std_logic lab=ref_drain}
N 2760 330 2760 360 {}
N 2760 360 2760 390 {}
C {lab_pin.sym} 2760 360 0 1 {name=l27 sig_type=std_logic lab=ref_source}
N 2320 30 2320 220 {}
N 2320 220 2320 270 {}
N 2320 220 2420 220 {}
N 2420 220 2420 300 {}
C {lab_pin.sym} 2420 220 0 1 {name=l28 sig_type=std_logic lab=ngate}
N 2360 300 2420 300 {}
N 2420 300 2720 300 {}
N 2320 -30 2320 -60 {}
N 2760 -30 2760 -60 {}
N 2320 330 2320 500 {}
N 2760 450 2760 500 {}
N 2320 -60 2760 -60 {}
N 2760 -60 2820 -60 {}
C {lab_pin.sym} 2820 -60 0 1 {name=l29 sig_type=std_logic lab=vdd}
N 2320 500 2760 500 {}
N 2760 500 2820 500 {}
C {lab_pin.sym} 2820 500 0 1 {name=l30 sig_type=std_logic lab=vss}
N 2320 0 2230 0 {}
C {lab_pin.sym} 2230 0 0 0 {name=l31 sig_type=std_logic lab=vdd}
N 2320 300 2230 300 {}
C {lab_pin.sym} 2230 300 0 0 {name=l32 sig_type=std_logic lab=vss}
N 2760 0 2850 0 {}
C {lab_pin.sym} 2850 0 0 1 {name=l33 sig_type=std_logic lab=vdd}
N 2760 140 2850 140 {}
C {lab_pin.sym} 2850 140 0 1 {name=l34 sig_type=std_logic lab=vss}
N 2760 300 2850 300 {}
C {lab_pin.sym} 2850 300 0 1 {name=l35 sig_type=std_logic lab=vss}
T {Power-down hold and start-up} 3680 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 0 0 0 {name=MP_HOLD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pd: pgate to vdd, every mirror off; resets pgate in a few ns} 5070 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 280 0 0 {name=MN_HOLD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pd: ngate to vss, zero-current state} 5070 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 140 0 0 {name=MN_KICK l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {start-up kick; 2u brings the reference up within 20 ns at ss_cold} 5070 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 0 0 0 {name=MP_KICK l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak pull-up, about 1 uA; off in pd} 3970 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 140 0 0 {name=MN_SENSE l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same L as the pair, so it overpowers
MP_KICK once running} 3970 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4360 140 0 0 {name=MN_KICK_HOLD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pd: kick low, start-up carries no current} 4530 130 0 0 0.2 0.2 {}
N 3780 0 3740 0 {}
C {lab_pin.sym} 3740 0 0 0 {name=l36 sig_type=std_logic lab=pdi}
N 3780 140 3740 140 {}
C {lab_pin.sym} 3740 140 0 0 {name=l37 sig_type=std_logic lab=ngate}
N 4340 140 4300 140 {}
C {lab_pin.sym} 4300 140 0 0 {name=l38 sig_type=std_logic lab=pdi}
N 3820 30 3820 70 {}
N 3820 70 3820 110 {}
N 3820 70 4380 70 {}
N 4380 70 4380 110 {}
N 4380 70 4600 70 {}
C {lab_wire.sym} 4600 70 0 0 {name=l39 sig_type=std_logic lab=kick}
N 4600 70 4840 70 {}
N 4840 70 4840 140 {}
N 4840 140 4880 140 {}
N 4880 0 4840 0 {}
C {lab_pin.sym} 4840 0 0 0 {name=l40 sig_type=std_logic lab=en}
N 4880 280 4840 280 {}
C {lab_pin.sym} 4840 280 0 0 {name=l41 sig_type=std_logic lab=pdi}
N 4920 30 4920 70 {}
N 4920 70 4920 110 {}
N 4920 70 4980 70 {}
C {lab_pin.sym} 4980 70 0 1 {name=l42 sig_type=std_logic lab=pgate}
N 4920 170 4920 210 {}
N 4920 210 4920 250 {}
N 4920 210 4980 210 {}
C {lab_pin.sym} 4980 210 0 1 {name=l43 sig_type=std_logic lab=ngate}
N 3820 -30 3820 -60 {}
N 4920 -30 4920 -60 {}
N 3820 170 3820 340 {}
N 4380 170 4380 340 {}
N 4920 310 4920 340 {}
N 3820 -60 4920 -60 {}
N 4920 -60 4980 -60 {}
C {lab_pin.sym} 4980 -60 0 1 {name=l44 sig_type=std_logic lab=vdd}
N 3820 340 4380 340 {}
N 4380 340 4920 340 {}
N 4920 340 4980 340 {}
C {lab_pin.sym} 4980 340 0 1 {name=l45 sig_type=std_logic lab=vss}
N 3820 0 3910 0 {}
C {lab_pin.sym} 3910 0 0 1 {name=l46 sig_type=std_logic lab=vdd}
N 3820 140 3910 140 {}
C {lab_pin.sym} 3910 140 0 1 {name=l47 sig_type=std_logic lab=vss}
N 4380 140 4470 140 {}
C {lab_pin.sym} 4470 140 0 1 {name=l48 sig_type=std_logic lab=vss}
N 4920 0 5010 0 {}
C {lab_pin.sym} 5010 0 0 1 {name=l49 sig_type=std_logic lab=vdd}
N 4920 140 5010 140 {}
C {lab_pin.sym} 5010 140 0 1 {name=l50 sig_type=std_logic lab=vss}
N 4920 280 5010 280 {}
C {lab_pin.sym} 5010 280 0 1 {name=l51 sig_type=std_logic lab=vss}
T {Power-stage replica legs} 5640 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7500 0 0 0 {name=MP_LEG_FIX l=0.5u w=3.48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {4 fingers of 0.87 um, 4.1 uA each at tt: M1 at 3.0 mA, as
DIBL runs M1 12% above 80 x its replica} 7670 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5820 0 0 0 {name=MP_LEG0 l=0.5u w=0.87u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bias_code0, 1 finger} 5990 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5820 140 0 0 {name=MP_SW0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum L, drop of a few mV} 5990 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6380 0 0 0 {name=MP_LEG1 l=0.5u w=1.74u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bias_code1, 2 fingers} 6550 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6380 140 0 0 {name=MP_SW1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum L, drop of a few mV} 6550 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6940 0 0 0 {name=MP_LEG2 l=0.5u w=3.48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bias_code2, 4 fingers} 7110 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6940 140 0 0 {name=MP_SW2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice MP_SW0 for four times the current} 7110 130 0 0 0.2 0.2 {}
N 5800 0 5760 0 {}
N 5760 0 5760 -60 {}
N 5840 -30 5840 -120 {}
N 5840 0 5930 0 {}
C {lab_pin.sym} 5930 0 0 1 {name=l52 sig_type=std_logic lab=vdd}
N 5840 30 5840 70 {}
N 5840 70 5840 110 {}
C {lab_pin.sym} 5840 70 0 1 {name=l53 sig_type=std_logic lab=leg0}
N 5800 140 5760 140 {}
C {lab_pin.sym} 5760 140 0 0 {name=l54 sig_type=std_logic lab=code0_n}
N 5840 170 5840 220 {}
N 5840 140 5930 140 {}
C {lab_pin.sym} 5930 140 0 1 {name=l55 sig_type=std_logic lab=vdd}
N 6360 0 6320 0 {}
N 6320 0 6320 -60 {}
N 6400 -30 6400 -120 {}
N 6400 0 6490 0 {}
C {lab_pin.sym} 6490 0 0 1 {name=l56 sig_type=std_logic lab=vdd}
N 6400 30 6400 70 {}
N 6400 70 6400 110 {}
C {lab_pin.sym} 6400 70 0 1 {name=l57 sig_type=std_logic lab=leg1}
N 6360 140 6320 140 {}
C {lab_pin.sym} 6320 140 0 0 {name=l58 sig_type=std_logic lab=code1_n}
N 6400 170 6400 220 {}
N 6400 140 6490 140 {}
C {lab_pin.sym} 6490 140 0 1 {name=l59 sig_type=std_logic lab=vdd}
N 6920 0 6880 0 {}
N 6880 0 6880 -60 {}
N 6960 -30 6960 -120 {}
N 6960 0 7050 0 {}
C {lab_pin.sym} 7050 0 0 1 {name=l60 sig_type=std_logic lab=vdd}
N 6960 30 6960 70 {}
N 6960 70 6960 110 {}
C {lab_pin.sym} 6960 70 0 1 {name=l61 sig_type=std_logic lab=leg2}
N 6920 140 6880 140 {}
C {lab_pin.sym} 6880 140 0 0 {name=l62 sig_type=std_logic lab=code2_n}
N 6960 170 6960 220 {}
N 6960 140 7050 140 {}
C {lab_pin.sym} 7050 140 0 1 {name=l63 sig_type=std_logic lab=vdd}
N 7480 0 7440 0 {}
N 7440 0 7440 -60 {}
N 7520 -30 7520 -120 {}
N 7520 0 7610 0 {}
C {lab_pin.sym} 7610 0 0 1 {name=l64 sig_type=std_logic lab=vdd}
N 7520 30 7520 220 {}
N 5700 -60 5760 -60 {}
N 5760 -60 6320 -60 {}
N 6320 -60 6880 -60 {}
N 6880 -60 7440 -60 {}
C {lab_pin.sym} 5700 -60 0 0 {name=l65 sig_type=std_logic lab=pgate}
N 5840 -120 6400 -120 {}
N 6400 -120 6960 -120 {}
N 6960 -120 7520 -120 {}
N 7520 -120 7580 -120 {}
C {lab_pin.sym} 7580 -120 0 1 {name=l66 sig_type=std_logic lab=vdd}
N 5840 220 6400 220 {}
N 6400 220 6960 220 {}
N 6960 220 7520 220 {}
N 7520 220 7600 220 {}
C {lab_pin.sym} 7600 220 0 1 {name=l67 sig_type=std_logic lab=vrep_pa}
T {Replicas} 8210 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8360 140 0 0 {name=MN_REP_PA l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M1 / 80 in the same 2.5 um fingers} 8530 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8360 0 0 0 {name=MN_REP_CAS l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M2 / 80 on vcas} 8530 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 8820 140 0 0 {name=C_REP_PA model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
T {1 pF; 12 mV of RF at vrep_pa for
0.6 V at the M1 gate} 8970 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9460 0 0 0 {name=MP_LEG_DRV l=0.5u w=17u ng=17 m=1 model=sg13_lv_pmos spiceprefix=X}
T {17 fingers, 80 uA; finger count sets the driver current} 9630 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9460 140 0 0 {name=MN_REP_DRV l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M3 / 20, one 1.25 um finger} 9630 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 9900 140 0 0 {name=C_REP_DRV1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 10100 140 0 0 {name=C_REP_DRV2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
T {2 x 1 pF; 25 mV of RF at
vrep_drv for 0.4 V at the M3
gate} 10250 130 0 0 0.2 0.2 {}
N 8340 0 8300 0 {}
C {lab_pin.sym} 8300 0 0 0 {name=l68 sig_type=std_logic lab=vcas}
N 8380 30 8380 70 {}
N 8380 70 8380 110 {}
C {lab_pin.sym} 8380 70 0 1 {name=l69 sig_type=std_logic lab=rep_mid}
N 8380 -30 8380 -80 {}
N 8380 -80 8220 -80 {}
N 8220 -80 8220 140 {}
N 8220 140 8340 140 {}
N 8380 -80 8820 -80 {}
N 8820 -80 8820 110 {}
N 8820 -80 8900 -80 {}
C {lab_pin.sym} 8900 -80 0 1 {name=l70 sig_type=std_logic lab=vrep_pa}
N 8380 0 8470 0 {}
C {lab_pin.sym} 8470 0 0 1 {name=l71 sig_type=std_logic lab=vss}
N 8380 140 8470 140 {}
C {lab_pin.sym} 8470 140 0 1 {name=l72 sig_type=std_logic lab=vss}
N 9440 0 9400 0 {}
C {lab_pin.sym} 9400 0 0 0 {name=l73 sig_type=std_logic lab=pgate}
N 9480 -30 9480 -70 {}
C {lab_pin.sym} 9480 -70 0 1 {name=l74 sig_type=std_logic lab=vdd}
N 9480 30 9480 70 {}
N 9480 70 9480 110 {}
N 9480 70 9400 70 {}
N 9400 70 9400 140 {}
N 9400 140 9440 140 {}
N 9480 70 9900 70 {}
N 9900 70 9900 110 {}
N 9900 70 10100 70 {}
N 10100 70 10100 110 {}
N 10100 70 10180 70 {}
C {lab_pin.sym} 10180 70 0 1 {name=l75 sig_type=std_logic lab=vrep_drv}
N 9480 0 9570 0 {}
C {lab_pin.sym} 9570 0 0 1 {name=l76 sig_type=std_logic lab=vdd}
N 9480 140 9570 140 {}
C {lab_pin.sym} 9570 140 0 1 {name=l77 sig_type=std_logic lab=vss}
N 8380 170 8380 230 {}
N 8820 170 8820 230 {}
N 9480 170 9480 230 {}
N 9900 170 9900 230 {}
N 10100 170 10100 230 {}
N 8380 230 8820 230 {}
N 8820 230 9480 230 {}
N 9480 230 9900 230 {}
N 9900 230 10100 230 {}
N 10100 230 10180 230 {}
C {lab_pin.sym} 10180 230 0 1 {name=l78 sig_type=std_logic lab=vss}
T {vcas fall delay} -100 980 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 310 1200 0 0 {name=MP_DLY l=0.18u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {charges C_DLY through R_DLY after pd rises} 480 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 330 1300 0 0 {name=R_DLY1 w=0.5e-6 l=48.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 330 1400 0 0 {name=R_DLY2 w=0.5e-6 l=48.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 330 1500 0 0 {name=R_DLY3 w=0.5e-6 l=48.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 330 1600 0 0 {name=R_DLY4 w=0.5e-6 l=48.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 330 1700 0 0 {name=R_DLY5 w=0.5e-6 l=48.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 330 1800 0 0 {name=R_DLY6 w=0.5e-6 l=48.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 330 1900 0 0 {name=R_DLY7 w=0.5e-6 l=48.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 330 2000 0 0 {name=R_DLY8 w=0.5e-6 l=48.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {8 x 25 kohm in series, 48 um each so they fold
into rows; with C_DLY 88 ns to vcas low at ff_hot} 210 1630 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 330 2140 0 0 {name=C_DLY model=cap_cmim w=21.6e-6 l=21.6e-6 m=1 spiceprefix=X}
T {0.7 pF} 460 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 710 2140 0 0 {name=MN_DLY l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {discharges C_DLY in about 1 ns,
so vcas rises at once} 880 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1210 2010 0 0 {name=MP_DLYB1 l=0.18u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {squares up the RC ramp} 1380 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1210 2150 0 0 {name=MN_DLYB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {squares up the RC ramp} 1380 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1770 2010 0 0 {name=MP_DLYB2 l=0.18u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives 32 um of switch gates} 1940 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1770 2150 0 0 {name=MN_DLYB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives 32 um of switch gates} 1940 2140 0 0 0.2 0.2 {}
N 290 1200 250 1200 {}
C {lab_pin.sym} 250 1200 0 0 {name=l79 sig_type=std_logic lab=en}
N 330 1170 330 1130 {}
C {lab_pin.sym} 330 1130 0 1 {name=l80 sig_type=std_logic lab=vdd}
N 330 1200 420 1200 {}
C {lab_pin.sym} 420 1200 0 1 {name=l81 sig_type=std_logic lab=vdd}
N 330 1230 330 1250 {}
N 330 1250 330 1270 {}
C {lab_pin.sym} 330 1250 0 0 {name=l82 sig_type=std_logic lab=dly_top}
N 330 1330 330 1370 {}
C {lab_pin.sym} 330 1370 0 0 {name=l83 sig_type=std_logic lab=dly_r1}
N 330 1430 330 1470 {}
C {lab_pin.sym} 330 1470 0 0 {name=l84 sig_type=std_logic lab=dly_r2}
N 330 1530 330 1570 {}
C {lab_pin.sym} 330 1570 0 0 {name=l85 sig_type=std_logic lab=dly_r3}
N 330 1630 330 1670 {}
C {lab_pin.sym} 330 1670 0 0 {name=l86 sig_type=std_logic lab=dly_r4}
N 330 1730 330 1770 {}
C {lab_pin.sym} 330 1770 0 0 {name=l87 sig_type=std_logic lab=dly_r5}
N 330 1830 330 1870 {}
C {lab_pin.sym} 330 1870 0 0 {name=l88 sig_type=std_logic lab=dly_r6}
N 330 1930 330 1970 {}
C {lab_pin.sym} 330 1970 0 0 {name=l89 sig_type=std_logic lab=dly_r7}
N 330 2030 330 2080 {}
N 330 2080 330 2110 {}
N 330 2080 510 2080 {}
C {lab_wire.sym} 510 2080 0 0 {name=l90 sig_type=std_logic lab=dly}
N 510 2080 730 2080 {}
N 730 2080 730 2110 {}
N 690 2140 650 2140 {}
C {lab_pin.sym} 650 2140 0 0 {name=l91 sig_type=std_logic lab=en}
N 730 2140 820 2140 {}
C {lab_pin.sym} 820 2140 0 1 {name=l92 sig_type=std_logic lab=vss}
N 1190 2010 1150 2010 {}
N 1150 2010 1150 2080 {}
N 1150 2080 1150 2150 {}
N 1150 2150 1190 2150 {}
N 1230 2040 1230 2080 {}
N 1230 2080 1230 2120 {}
N 1230 2010 1320 2010 {}
C {lab_pin.sym} 1320 2010 0 1 {name=l93 sig_type=std_logic lab=vdd}
N 1230 2150 1320 2150 {}
C {lab_pin.sym} 1320 2150 0 1 {name=l94 sig_type=std_logic lab=vss}
N 1750 2010 1710 2010 {}
N 1710 2010 1710 2080 {}
N 1710 2080 1710 2150 {}
N 1710 2150 1750 2150 {}
N 1790 2040 1790 2080 {}
N 1790 2080 1790 2120 {}
N 1790 2010 1880 2010 {}
C {lab_pin.sym} 1880 2010 0 1 {name=l95 sig_type=std_logic lab=vdd}
N 1790 2150 1880 2150 {}
C {lab_pin.sym} 1880 2150 0 1 {name=l96 sig_type=std_logic lab=vss}
N 730 2080 1150 2080 {}
N 1230 2080 1450 2080 {}
C {lab_wire.sym} 1450 2080 0 0 {name=l97 sig_type=std_logic lab=dly_n}
N 1450 2080 1710 2080 {}
N 1790 2080 1870 2080 {}
C {lab_pin.sym} 1870 2080 0 1 {name=l98 sig_type=std_logic lab=vcas_off}
N 1230 1980 1230 1950 {}
N 1790 1980 1790 1950 {}
N 330 2170 330 2210 {}
N 730 2170 730 2210 {}
N 1230 2180 1230 2210 {}
N 1790 2180 1790 2210 {}
N 1230 1950 1790 1950 {}
N 1790 1950 1850 1950 {}
C {lab_pin.sym} 1850 1950 0 1 {name=l99 sig_type=std_logic lab=vdd}
N 330 2210 730 2210 {}
N 730 2210 1230 2210 {}
N 1230 2210 1790 2210 {}
N 1790 2210 1850 2210 {}
C {lab_pin.sym} 1850 2210 0 1 {name=l100 sig_type=std_logic lab=vss}
T {vcas switch and clamp release} 2300 980 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2490 1200 0 0 {name=MP_VCAS l=0.25u w=30u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
T {vcas switch; 30u settles the 5 pF load
in a few ns, L 0.25u cuts its leakage} 2660 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2490 1440 0 0 {name=MN_VCAS l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pulls vcas to vss in pd; no speed needed} 2660 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3050 1200 0 0 {name=MP_VOK1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak, raises the detector threshold toward vdd} 3220 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3050 1440 0 0 {name=MN_VOK1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {strong against MP_VOK1} 3220 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3610 1200 0 0 {name=MP_VOK2 l=0.18u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {raises vcas_ok through R_OK} 3780 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3630 1320 0 0 {name=R_OK w=0.5e-6 l=48.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {25 kohm with C_OK, holds the clamps a few ns more} 3800 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4050 1440 0 0 {name=C_OK model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
T {0.2 pF} 4200 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3610 1440 0 0 {name=MN_VOK2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fast reset when vcas falls} 3780 1430 0 0 0.2 0.2 {}
N 2470 1200 2430 1200 {}
N 2430 1200 2430 1320 {}
N 2430 1320 2430 1440 {}
N 2430 1440 2470 1440 {}
N 2510 1230 2510 1320 {}
N 2510 1320 2510 1410 {}
N 2510 1200 2600 1200 {}
C {lab_pin.sym} 2600 1200 0 1 {name=l101 sig_type=std_logic lab=vdd}
N 2510 1440 2600 1440 {}
C {lab_pin.sym} 2600 1440 0 1 {name=l102 sig_type=std_logic lab=vss}
N 3030 1200 2990 1200 {}
N 2990 1200 2990 1320 {}
N 2990 1320 2990 1440 {}
N 2990 1440 3030 1440 {}
N 3070 1230 3070 1320 {}
N 3070 1320 3070 1410 {}
N 3070 1200 3160 1200 {}
C {lab_pin.sym} 3160 1200 0 1 {name=l103 sig_type=std_logic lab=vdd}
N 3070 1440 3160 1440 {}
C {lab_pin.sym} 3160 1440 0 1 {name=l104 sig_type=std_logic lab=vss}
N 2430 1320 2390 1320 {}
C {lab_pin.sym} 2390 1320 0 0 {name=l105 sig_type=std_logic lab=vcas_off}
N 2510 1320 2790 1320 {}
C {lab_wire.sym} 2790 1320 0 0 {name=l106 sig_type=std_logic lab=vcas}
N 2790 1320 2990 1320 {}
N 3590 1200 3550 1200 {}
N 3550 1200 3550 1320 {}
N 3550 1320 3550 1440 {}
N 3550 1440 3590 1440 {}
N 3070 1320 3350 1320 {}
C {lab_wire.sym} 3350 1320 0 0 {name=l107 sig_type=std_logic lab=vcas_low}
N 3350 1320 3550 1320 {}
N 3630 1230 3630 1260 {}
N 3630 1260 3630 1290 {}
C {lab_pin.sym} 3630 1260 0 1 {name=l108 sig_type=std_logic lab=ok_top}
N 3630 1350 3630 1380 {}
N 3630 1380 3630 1410 {}
N 3630 1380 4050 1380 {}
N 4050 1380 4050 1410 {}
N 4050 1380 4130 1380 {}
C {lab_pin.sym} 4130 1380 0 1 {name=l109 sig_type=std_logic lab=vcas_ok}
N 3630 1200 3720 1200 {}
C {lab_pin.sym} 3720 1200 0 1 {name=l110 sig_type=std_logic lab=vdd}
N 3630 1440 3720 1440 {}
C {lab_pin.sym} 3720 1440 0 1 {name=l111 sig_type=std_logic lab=vss}
N 2510 1170 2510 1140 {}
N 3070 1170 3070 1140 {}
N 3630 1170 3630 1140 {}
N 2510 1470 2510 1500 {}
N 3070 1470 3070 1500 {}
N 3630 1470 3630 1500 {}
N 4050 1470 4050 1500 {}
N 2510 1140 3070 1140 {}
N 3070 1140 3630 1140 {}
N 3630 1140 3690 1140 {}
C {lab_pin.sym} 3690 1140 0 1 {name=l112 sig_type=std_logic lab=vdd}
N 2510 1500 3070 1500 {}
N 3070 1500 3630 1500 {}
N 3630 1500 4050 1500 {}
N 4050 1500 4130 1500 {}
C {lab_pin.sym} 4130 1500 0 1 {name=l113 sig_type=std_logic lab=vss}
T {gclamp gate} 4550 980 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4690 1200 0 0 {name=MP_GC1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {raises gclamp in under 0.5 ns
on pd; 8 um of clamp gates} 4860 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5250 1200 0 0 {name=MP_GC2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds gclamp high until vcas is up} 5420 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4690 1340 0 0 {name=MN_GC1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {series pull-down, sized like the pull-ups} 4860 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4690 1480 0 0 {name=MN_GC2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {series pull-down} 4860 1470 0 0 0.2 0.2 {}
N 4670 1200 4630 1200 {}
C {lab_pin.sym} 4630 1200 0 0 {name=l114 sig_type=std_logic lab=en}
N 5230 1200 5190 1200 {}
C {lab_pin.sym} 5190 1200 0 0 {name=l115 sig_type=std_logic lab=vcas_ok}
N 4670 1340 4630 1340 {}
C {lab_pin.sym} 4630 1340 0 0 {name=l116 sig_type=std_logic lab=en}
N 4670 1480 4630 1480 {}
C {lab_pin.sym} 4630 1480 0 0 {name=l117 sig_type=std_logic lab=vcas_ok}
N 4710 1230 4710 1270 {}
N 4710 1270 4710 1310 {}
N 5270 1230 5270 1270 {}
N 4710 1270 5270 1270 {}
N 5270 1270 5350 1270 {}
C {lab_pin.sym} 5350 1270 0 1 {name=l118 sig_type=std_logic lab=gclamp}
N 4710 1370 4710 1410 {}
N 4710 1410 4710 1450 {}
C {lab_pin.sym} 4710 1410 0 1 {name=l119 sig_type=std_logic lab=gc_mid}
N 4710 1510 4710 1540 {}
C {lab_pin.sym} 4710 1540 0 1 {name=l120 sig_type=std_logic lab=vss}
N 4710 1170 4710 1140 {}
N 5270 1170 5270 1140 {}
N 4710 1140 5270 1140 {}
N 5270 1140 5330 1140 {}
C {lab_pin.sym} 5330 1140 0 1 {name=l121 sig_type=std_logic lab=vdd}
N 4710 1200 4800 1200 {}
C {lab_pin.sym} 4800 1200 0 1 {name=l122 sig_type=std_logic lab=vdd}
N 5270 1200 5360 1200 {}
C {lab_pin.sym} 5360 1200 0 1 {name=l123 sig_type=std_logic lab=vdd}
N 4710 1340 4800 1340 {}
C {lab_pin.sym} 4800 1340 0 1 {name=l124 sig_type=std_logic lab=vss}
N 4710 1480 4800 1480 {}
C {lab_pin.sym} 4800 1480 0 1 {name=l125 sig_type=std_logic lab=vss}
T {vrep_pa start-up boost} 5820 980 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5960 1200 0 0 {name=MP_BOOST_REF l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one leg finger, the detector load} 6130 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5960 1340 0 0 {name=MN_BOOST_SENSE l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one M1r finger against one leg finger;
ends the boost 50 to 110 mV below final} 6130 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7060 1270 0 0 {name=MN_BOOST l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower that charges Ccpl through Rg2; gate near vss once settled} 7230 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6520 1340 0 0 {name=MN_BOOST_HOLD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pd: follower gate low} 6690 1330 0 0 0.2 0.2 {}
N 5940 1200 5900 1200 {}
C {lab_pin.sym} 5900 1200 0 0 {name=l126 sig_type=std_logic lab=pgate}
N 5940 1340 5900 1340 {}
C {lab_pin.sym} 5900 1340 0 0 {name=l127 sig_type=std_logic lab=vrep_pa}
N 6500 1340 6460 1340 {}
C {lab_pin.sym} 6460 1340 0 0 {name=l128 sig_type=std_logic lab=pdi}
N 5980 1230 5980 1270 {}
N 5980 1270 5980 1310 {}
N 5980 1270 6540 1270 {}
N 6540 1270 6540 1310 {}
N 6540 1270 6810 1270 {}
C {lab_wire.sym} 6810 1270 0 0 {name=l129 sig_type=std_logic lab=boost_gate}
N 6810 1270 7040 1270 {}
N 7080 1300 7080 1360 {}
C {lab_pin.sym} 7080 1360 0 1 {name=l130 sig_type=std_logic lab=vrep_pa}
N 5980 1170 5980 1140 {}
N 7080 1240 7080 1140 {}
N 5980 1370 5980 1430 {}
N 6540 1370 6540 1430 {}
N 5980 1140 7080 1140 {}
N 7080 1140 7140 1140 {}
C {lab_pin.sym} 7140 1140 0 1 {name=l131 sig_type=std_logic lab=vdd}
N 5980 1430 6540 1430 {}
N 6540 1430 6600 1430 {}
C {lab_pin.sym} 6600 1430 0 1 {name=l132 sig_type=std_logic lab=vss}
N 5980 1200 6070 1200 {}
C {lab_pin.sym} 6070 1200 0 1 {name=l133 sig_type=std_logic lab=vdd}
N 5980 1340 6070 1340 {}
C {lab_pin.sym} 6070 1340 0 1 {name=l134 sig_type=std_logic lab=vss}
N 6540 1340 6630 1340 {}
C {lab_pin.sym} 6630 1340 0 1 {name=l135 sig_type=std_logic lab=vss}
N 7080 1270 7170 1270 {}
C {lab_pin.sym} 7170 1270 0 1 {name=l136 sig_type=std_logic lab=vss}

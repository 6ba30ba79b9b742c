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
T {Local inverters} -100 -200 0 0 0.4 0.4 {}
T {Beta multiplier} 1100 -200 0 0 0.4 0.4 {}
T {Power-down hold and start-up} 2300 -200 0 0 0.4 0.4 {}
T {Power-stage replica legs} 3500 -200 0 0 0.4 0.4 {}
T {Replicas} 4700 -200 0 0 0.4 0.4 {}
T {vcas fall delay} 5900 -200 0 0 0.4 0.4 {}
T {vcas switch and clamp release} 7100 -200 0 0 0.4 0.4 {}
T {gclamp gate} 8300 -200 0 0 0.4 0.4 {}
T {vrep_pa start-up boost} 9500 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP_PD1 l=0.18u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {L 0.18u, a third of the minimum-L leakage} 240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MN_PD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l5 sig_type=std_logic lab=en}
C {lab_pin.sym} -20 240 0 0 {name=l6 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 270 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 240 0 1 {name=l8 sig_type=std_logic lab=vss}
T {minimum; drives about 16 um of gates} 240 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MP_PD2 l=0.18u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 480 0 0 {name=l10 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 510 0 1 {name=l11 sig_type=std_logic lab=pdi}
C {lab_pin.sym} 20 480 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {L 0.18u for leakage} 240 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MN_PD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l13 sig_type=std_logic lab=pdi}
C {lab_pin.sym} -20 720 0 0 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 750 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 720 0 1 {name=l16 sig_type=std_logic lab=vss}
T {minimum; light load} 240 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MP_CODE0 l=0.18u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 960 0 0 {name=l18 sig_type=std_logic lab=bias_code0}
C {lab_pin.sym} 20 990 0 1 {name=l19 sig_type=std_logic lab=code0_n}
C {lab_pin.sym} 20 960 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {minimum; static code, one switch gate} 240 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MN_CODE0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l21 sig_type=std_logic lab=code0_n}
C {lab_pin.sym} -20 1200 0 0 {name=l22 sig_type=std_logic lab=bias_code0}
C {lab_pin.sym} 20 1230 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {minimum} 240 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=MP_CODE1 l=0.18u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1440 0 0 {name=l26 sig_type=std_logic lab=bias_code1}
C {lab_pin.sym} 20 1470 0 1 {name=l27 sig_type=std_logic lab=code1_n}
C {lab_pin.sym} 20 1440 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {minimum; static code, one switch gate} 240 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1680 0 0 {name=MN_CODE1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1650 0 1 {name=l29 sig_type=std_logic lab=code1_n}
C {lab_pin.sym} -20 1680 0 0 {name=l30 sig_type=std_logic lab=bias_code1}
C {lab_pin.sym} 20 1710 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1680 0 1 {name=l32 sig_type=std_logic lab=vss}
T {minimum} 240 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1920 0 0 {name=MP_CODE2 l=0.18u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1920 0 0 {name=l34 sig_type=std_logic lab=bias_code2}
C {lab_pin.sym} 20 1950 0 1 {name=l35 sig_type=std_logic lab=code2_n}
C {lab_pin.sym} 20 1920 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {minimum; static code, one switch gate} 240 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2160 0 0 {name=MN_CODE2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l37 sig_type=std_logic lab=code2_n}
C {lab_pin.sym} -20 2160 0 0 {name=l38 sig_type=std_logic lab=bias_code2}
C {lab_pin.sym} 20 2190 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2160 0 1 {name=l40 sig_type=std_logic lab=vss}
T {minimum} 240 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN_REF1 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l41 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1180 0 0 0 {name=l42 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1220 30 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l44 sig_type=std_logic lab=vss}
T {1x side; long L because short NMOS lose to DIBL} 1440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 240 0 0 {name=MN_REF2 l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 210 0 1 {name=l45 sig_type=std_logic lab=ref_drain}
C {lab_pin.sym} 1180 240 0 0 {name=l46 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1220 270 0 1 {name=l47 sig_type=std_logic lab=ref_source}
C {lab_pin.sym} 1220 240 0 1 {name=l48 sig_type=std_logic lab=vss}
T {4x side, so gm of MN_REF1 is 1/R_REF} 1440 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 480 0 0 {name=R_REF w=1.0e-6 l=19.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 450 0 1 {name=l49 sig_type=std_logic lab=ref_source}
C {lab_pin.sym} 1200 510 0 1 {name=l50 sig_type=std_logic lab=vss}
T {about 5.1 kohm, 19 uA per branch at tt} 1440 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 720 0 0 {name=MP_REF1 l=0.5u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 690 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 720 0 0 {name=l52 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1220 750 0 1 {name=l53 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1220 720 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {four 1 um fingers, the mirror input of every leg} 1440 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 960 0 0 {name=MP_REF2 l=0.5u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 960 0 0 {name=l56 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1220 990 0 1 {name=l57 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1220 960 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {matches MP_REF1} 1440 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MN_REF_EN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l59 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1180 1200 0 0 {name=l60 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 1230 0 1 {name=l61 sig_type=std_logic lab=ref_drain}
C {lab_pin.sym} 1220 1200 0 1 {name=l62 sig_type=std_logic lab=vss}
T {off in pd; cuts the leakage of the long-L pair (7 nA/um at ff_hot)} 1440 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MP_HOLD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l64 sig_type=std_logic lab=en}
C {lab_pin.sym} 2420 30 0 1 {name=l65 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2420 0 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {pd: pgate to vdd, every mirror off; resets pgate in a few ns} 2640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 240 0 0 {name=MN_HOLD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 210 0 1 {name=l67 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 2380 240 0 0 {name=l68 sig_type=std_logic lab=pdi}
C {lab_pin.sym} 2420 270 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 240 0 1 {name=l70 sig_type=std_logic lab=vss}
T {pd: ngate to vss, zero-current state} 2640 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 480 0 0 {name=MN_KICK l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 450 0 1 {name=l71 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2380 480 0 0 {name=l72 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2420 510 0 1 {name=l73 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 2420 480 0 1 {name=l74 sig_type=std_logic lab=vss}
T {start-up kick; 2u brings the reference up within 20 ns at ss_cold} 2640 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 720 0 0 {name=MP_KICK l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 690 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 720 0 0 {name=l76 sig_type=std_logic lab=pdi}
C {lab_pin.sym} 2420 750 0 1 {name=l77 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2420 720 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {weak pull-up, about 1 uA; off in pd} 2640 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 960 0 0 {name=MN_SENSE l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 930 0 1 {name=l79 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2380 960 0 0 {name=l80 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 2420 990 0 1 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 960 0 1 {name=l82 sig_type=std_logic lab=vss}
T {same L as the pair, so it overpowers MP_KICK once running} 2640 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=MN_KICK_HOLD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 1 {name=l83 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2380 1200 0 0 {name=l84 sig_type=std_logic lab=pdi}
C {lab_pin.sym} 2420 1230 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 1200 0 1 {name=l86 sig_type=std_logic lab=vss}
T {pd: kick low, start-up carries no current} 2640 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=MP_LEG_FIX l=0.5u w=3.48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 0 0 0 {name=l88 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 3620 30 0 1 {name=l89 sig_type=std_logic lab=vrep_pa}
C {lab_pin.sym} 3620 0 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {4 fingers of 0.87 um, 4.1 uA each at tt: M1 at 3.0 mA, as DIBL runs M1 12% above 80 x its replica} 3840 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 240 0 0 {name=MP_LEG0 l=0.5u w=0.87u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 210 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 240 0 0 {name=l92 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 3620 270 0 1 {name=l93 sig_type=std_logic lab=leg0}
C {lab_pin.sym} 3620 240 0 1 {name=l94 sig_type=std_logic lab=vdd}
T {bias_code0, 1 finger} 3840 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 480 0 0 {name=MP_SW0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 450 0 1 {name=l95 sig_type=std_logic lab=leg0}
C {lab_pin.sym} 3580 480 0 0 {name=l96 sig_type=std_logic lab=code0_n}
C {lab_pin.sym} 3620 510 0 1 {name=l97 sig_type=std_logic lab=vrep_pa}
C {lab_pin.sym} 3620 480 0 1 {name=l98 sig_type=std_logic lab=vdd}
T {minimum L, drop of a few mV} 3840 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 720 0 0 {name=MP_LEG1 l=0.5u w=1.74u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 690 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 720 0 0 {name=l100 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 3620 750 0 1 {name=l101 sig_type=std_logic lab=leg1}
C {lab_pin.sym} 3620 720 0 1 {name=l102 sig_type=std_logic lab=vdd}
T {bias_code1, 2 fingers} 3840 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 960 0 0 {name=MP_SW1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 930 0 1 {name=l103 sig_type=std_logic lab=leg1}
C {lab_pin.sym} 3580 960 0 0 {name=l104 sig_type=std_logic lab=code1_n}
C {lab_pin.sym} 3620 990 0 1 {name=l105 sig_type=std_logic lab=vrep_pa}
C {lab_pin.sym} 3620 960 0 1 {name=l106 sig_type=std_logic lab=vdd}
T {minimum L, drop of a few mV} 3840 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1200 0 0 {name=MP_LEG2 l=0.5u w=3.48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1170 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 1200 0 0 {name=l108 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 3620 1230 0 1 {name=l109 sig_type=std_logic lab=leg2}
C {lab_pin.sym} 3620 1200 0 1 {name=l110 sig_type=std_logic lab=vdd}
T {bias_code2, 4 fingers} 3840 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1440 0 0 {name=MP_SW2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1410 0 1 {name=l111 sig_type=std_logic lab=leg2}
C {lab_pin.sym} 3580 1440 0 0 {name=l112 sig_type=std_logic lab=code2_n}
C {lab_pin.sym} 3620 1470 0 1 {name=l113 sig_type=std_logic lab=vrep_pa}
C {lab_pin.sym} 3620 1440 0 1 {name=l114 sig_type=std_logic lab=vdd}
T {twice MP_SW0 for four times the current} 3840 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 0 0 0 {name=MN_REP_PA l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -30 0 1 {name=l115 sig_type=std_logic lab=rep_mid}
C {lab_pin.sym} 4780 0 0 0 {name=l116 sig_type=std_logic lab=vrep_pa}
C {lab_pin.sym} 4820 30 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4820 0 0 1 {name=l118 sig_type=std_logic lab=vss}
T {M1 / 80 in the same 2.5 um fingers} 5040 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 240 0 0 {name=MN_REP_CAS l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 210 0 1 {name=l119 sig_type=std_logic lab=vrep_pa}
C {lab_pin.sym} 4780 240 0 0 {name=l120 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 4820 270 0 1 {name=l121 sig_type=std_logic lab=rep_mid}
C {lab_pin.sym} 4820 240 0 1 {name=l122 sig_type=std_logic lab=vss}
T {M2 / 80 on vcas} 5040 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4800 480 0 0 {name=C_REP_PA model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4800 450 0 1 {name=l123 sig_type=std_logic lab=vrep_pa}
C {lab_pin.sym} 4800 510 0 1 {name=l124 sig_type=std_logic lab=vss}
T {1 pF; 12 mV of RF at vrep_pa for 0.6 V at the M1 gate} 5040 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 720 0 0 {name=MP_LEG_DRV l=0.5u w=17u ng=17 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 690 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4780 720 0 0 {name=l126 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 4820 750 0 1 {name=l127 sig_type=std_logic lab=vrep_drv}
C {lab_pin.sym} 4820 720 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {17 fingers, 80 uA; finger count sets the driver current} 5040 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 960 0 0 {name=MN_REP_DRV l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 930 0 1 {name=l129 sig_type=std_logic lab=vrep_drv}
C {lab_pin.sym} 4780 960 0 0 {name=l130 sig_type=std_logic lab=vrep_drv}
C {lab_pin.sym} 4820 990 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4820 960 0 1 {name=l132 sig_type=std_logic lab=vss}
T {M3 / 20, one 1.25 um finger} 5040 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4800 1200 0 0 {name=C_REP_DRV1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4800 1170 0 0 {name=lxC_REP_DRV1a sig_type=std_logic lab=vrep_drv}
C {lab_pin.sym} 4800 1230 0 0 {name=lxC_REP_DRV1b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4860 1200 0 0 {name=C_REP_DRV2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4860 1170 0 0 {name=lxC_REP_DRV2a sig_type=std_logic lab=vrep_drv}
C {lab_pin.sym} 4860 1230 0 0 {name=lxC_REP_DRV2b sig_type=std_logic lab=vss}
T {2 x 1 pF; 25 mV of RF at vrep_drv for 0.4 V at the M3 gate} 5040 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 0 0 0 {name=MP_DLY l=0.18u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 -30 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5980 0 0 0 {name=l136 sig_type=std_logic lab=en}
C {lab_pin.sym} 6020 30 0 1 {name=l137 sig_type=std_logic lab=dly_top}
C {lab_pin.sym} 6020 0 0 1 {name=l138 sig_type=std_logic lab=vdd}
T {charges C_DLY through R_DLY after pd rises} 6240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6000 240 0 0 {name=R_DLY1 w=0.5e-6 l=48.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6000 210 0 1 {name=lr0a sig_type=std_logic lab=dly_top}
C {lab_pin.sym} 6000 270 0 1 {name=lr0b sig_type=std_logic lab=dly_r1}
C {sg13g2_pr/rppd.sym} 6080 240 0 0 {name=R_DLY2 w=0.5e-6 l=48.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6080 210 0 1 {name=lr1a sig_type=std_logic lab=dly_r1}
C {lab_pin.sym} 6080 270 0 1 {name=lr1b sig_type=std_logic lab=dly_r2}
C {sg13g2_pr/rppd.sym} 6160 240 0 0 {name=R_DLY3 w=0.5e-6 l=48.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6160 210 0 1 {name=lr2a sig_type=std_logic lab=dly_r2}
C {lab_pin.sym} 6160 270 0 1 {name=lr2b sig_type=std_logic lab=dly_r3}
C {sg13g2_pr/rppd.sym} 6240 240 0 0 {name=R_DLY4 w=0.5e-6 l=48.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6240 210 0 1 {name=lr3a sig_type=std_logic lab=dly_r3}
C {lab_pin.sym} 6240 270 0 1 {name=lr3b sig_type=std_logic lab=dly_r4}
C {sg13g2_pr/rppd.sym} 6320 240 0 0 {name=R_DLY5 w=0.5e-6 l=48.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6320 210 0 1 {name=lr4a sig_type=std_logic lab=dly_r4}
C {lab_pin.sym} 6320 270 0 1 {name=lr4b sig_type=std_logic lab=dly_r5}
C {sg13g2_pr/rppd.sym} 6400 240 0 0 {name=R_DLY6 w=0.5e-6 l=48.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6400 210 0 1 {name=lr5a sig_type=std_logic lab=dly_r5}
C {lab_pin.sym} 6400 270 0 1 {name=lr5b sig_type=std_logic lab=dly_r6}
C {sg13g2_pr/rppd.sym} 6480 240 0 0 {name=R_DLY7 w=0.5e-6 l=48.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6480 210 0 1 {name=lr6a sig_type=std_logic lab=dly_r6}
C {lab_pin.sym} 6480 270 0 1 {name=lr6b sig_type=std_logic lab=dly_r7}
C {sg13g2_pr/rppd.sym} 6560 240 0 0 {name=R_DLY8 w=0.5e-6 l=48.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6560 210 0 1 {name=lr7a sig_type=std_logic lab=dly_r7}
C {lab_pin.sym} 6560 270 0 1 {name=lr7b sig_type=std_logic lab=dly}
T {8 x 25 kohm in series, 48 um each so they fold into rows; with C_DLY 88 ns to vcas low at ff_hot} 6240 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6000 480 0 0 {name=C_DLY model=cap_cmim w=21.6e-6 l=21.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6000 450 0 1 {name=l141 sig_type=std_logic lab=dly}
C {lab_pin.sym} 6000 510 0 1 {name=l142 sig_type=std_logic lab=vss}
T {0.7 pF} 6240 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 720 0 0 {name=MN_DLY l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 690 0 1 {name=l143 sig_type=std_logic lab=dly}
C {lab_pin.sym} 5980 720 0 0 {name=l144 sig_type=std_logic lab=en}
C {lab_pin.sym} 6020 750 0 1 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6020 720 0 1 {name=l146 sig_type=std_logic lab=vss}
T {discharges C_DLY in about 1 ns, so vcas rises at once} 6240 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 960 0 0 {name=MP_DLYB1 l=0.18u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 930 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5980 960 0 0 {name=l148 sig_type=std_logic lab=dly}
C {lab_pin.sym} 6020 990 0 1 {name=l149 sig_type=std_logic lab=dly_n}
C {lab_pin.sym} 6020 960 0 1 {name=l150 sig_type=std_logic lab=vdd}
T {squares up the RC ramp} 6240 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 1200 0 0 {name=MN_DLYB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 1170 0 1 {name=l151 sig_type=std_logic lab=dly_n}
C {lab_pin.sym} 5980 1200 0 0 {name=l152 sig_type=std_logic lab=dly}
C {lab_pin.sym} 6020 1230 0 1 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6020 1200 0 1 {name=l154 sig_type=std_logic lab=vss}
T {squares up the RC ramp} 6240 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 1440 0 0 {name=MP_DLYB2 l=0.18u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 1410 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5980 1440 0 0 {name=l156 sig_type=std_logic lab=dly_n}
C {lab_pin.sym} 6020 1470 0 1 {name=l157 sig_type=std_logic lab=vcas_off}
C {lab_pin.sym} 6020 1440 0 1 {name=l158 sig_type=std_logic lab=vdd}
T {drives 32 um of switch gates} 6240 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 1680 0 0 {name=MN_DLYB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 1650 0 1 {name=l159 sig_type=std_logic lab=vcas_off}
C {lab_pin.sym} 5980 1680 0 0 {name=l160 sig_type=std_logic lab=dly_n}
C {lab_pin.sym} 6020 1710 0 1 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6020 1680 0 1 {name=l162 sig_type=std_logic lab=vss}
T {drives 32 um of switch gates} 6240 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 0 0 0 {name=MP_VCAS l=0.25u w=30u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7220 -30 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7180 0 0 0 {name=l164 sig_type=std_logic lab=vcas_off}
C {lab_pin.sym} 7220 30 0 1 {name=l165 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 7220 0 0 1 {name=l166 sig_type=std_logic lab=vdd}
T {vcas switch; 30u settles the 5 pF load in a few ns, L 0.25u cuts its leakage} 7440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 240 0 0 {name=MN_VCAS l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 210 0 1 {name=l167 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 7180 240 0 0 {name=l168 sig_type=std_logic lab=vcas_off}
C {lab_pin.sym} 7220 270 0 1 {name=l169 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7220 240 0 1 {name=l170 sig_type=std_logic lab=vss}
T {pulls vcas to vss in pd; no speed needed} 7440 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 480 0 0 {name=MP_VOK1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7220 450 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7180 480 0 0 {name=l172 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 7220 510 0 1 {name=l173 sig_type=std_logic lab=vcas_low}
C {lab_pin.sym} 7220 480 0 1 {name=l174 sig_type=std_logic lab=vdd}
T {weak, raises the detector threshold toward vdd} 7440 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 720 0 0 {name=MN_VOK1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 690 0 1 {name=l175 sig_type=std_logic lab=vcas_low}
C {lab_pin.sym} 7180 720 0 0 {name=l176 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 7220 750 0 1 {name=l177 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7220 720 0 1 {name=l178 sig_type=std_logic lab=vss}
T {strong against MP_VOK1} 7440 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 960 0 0 {name=MP_VOK2 l=0.18u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7220 930 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7180 960 0 0 {name=l180 sig_type=std_logic lab=vcas_low}
C {lab_pin.sym} 7220 990 0 1 {name=l181 sig_type=std_logic lab=ok_top}
C {lab_pin.sym} 7220 960 0 1 {name=l182 sig_type=std_logic lab=vdd}
T {raises vcas_ok through R_OK} 7440 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 7200 1200 0 0 {name=R_OK w=0.5e-6 l=48.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7200 1170 0 1 {name=l183 sig_type=std_logic lab=ok_top}
C {lab_pin.sym} 7200 1230 0 1 {name=l184 sig_type=std_logic lab=vcas_ok}
T {25 kohm with C_OK, holds the clamps a few ns more} 7440 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 7200 1440 0 0 {name=C_OK model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 7200 1410 0 1 {name=l185 sig_type=std_logic lab=vcas_ok}
C {lab_pin.sym} 7200 1470 0 1 {name=l186 sig_type=std_logic lab=vss}
T {0.2 pF} 7440 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 1680 0 0 {name=MN_VOK2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 1650 0 1 {name=l187 sig_type=std_logic lab=vcas_ok}
C {lab_pin.sym} 7180 1680 0 0 {name=l188 sig_type=std_logic lab=vcas_low}
C {lab_pin.sym} 7220 1710 0 1 {name=l189 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7220 1680 0 1 {name=l190 sig_type=std_logic lab=vss}
T {fast reset when vcas falls} 7440 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8400 0 0 0 {name=MP_GC1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8420 -30 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 8380 0 0 0 {name=l192 sig_type=std_logic lab=en}
C {lab_pin.sym} 8420 30 0 1 {name=l193 sig_type=std_logic lab=gclamp}
C {lab_pin.sym} 8420 0 0 1 {name=l194 sig_type=std_logic lab=vdd}
T {raises gclamp in under 0.5 ns on pd; 8 um of clamp gates} 8640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8400 240 0 0 {name=MP_GC2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8420 210 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 8380 240 0 0 {name=l196 sig_type=std_logic lab=vcas_ok}
C {lab_pin.sym} 8420 270 0 1 {name=l197 sig_type=std_logic lab=gclamp}
C {lab_pin.sym} 8420 240 0 1 {name=l198 sig_type=std_logic lab=vdd}
T {holds gclamp high until vcas is up} 8640 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8400 480 0 0 {name=MN_GC1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8420 450 0 1 {name=l199 sig_type=std_logic lab=gclamp}
C {lab_pin.sym} 8380 480 0 0 {name=l200 sig_type=std_logic lab=en}
C {lab_pin.sym} 8420 510 0 1 {name=l201 sig_type=std_logic lab=gc_mid}
C {lab_pin.sym} 8420 480 0 1 {name=l202 sig_type=std_logic lab=vss}
T {series pull-down, sized like the pull-ups} 8640 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8400 720 0 0 {name=MN_GC2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8420 690 0 1 {name=l203 sig_type=std_logic lab=gc_mid}
C {lab_pin.sym} 8380 720 0 0 {name=l204 sig_type=std_logic lab=vcas_ok}
C {lab_pin.sym} 8420 750 0 1 {name=l205 sig_type=std_logic lab=vss}
C {lab_pin.sym} 8420 720 0 1 {name=l206 sig_type=std_logic lab=vss}
T {series pull-down} 8640 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9600 0 0 0 {name=MP_BOOST_REF l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9620 -30 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 9580 0 0 0 {name=l208 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 9620 30 0 1 {name=l209 sig_type=std_logic lab=boost_gate}
C {lab_pin.sym} 9620 0 0 1 {name=l210 sig_type=std_logic lab=vdd}
T {one leg finger, the detector load} 9840 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9600 240 0 0 {name=MN_BOOST_SENSE l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9620 210 0 1 {name=l211 sig_type=std_logic lab=boost_gate}
C {lab_pin.sym} 9580 240 0 0 {name=l212 sig_type=std_logic lab=vrep_pa}
C {lab_pin.sym} 9620 270 0 1 {name=l213 sig_type=std_logic lab=vss}
C {lab_pin.sym} 9620 240 0 1 {name=l214 sig_type=std_logic lab=vss}
T {one M1r finger against one leg finger; ends the boost 50 to 110 mV below final} 9840 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9600 480 0 0 {name=MN_BOOST l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9620 450 0 1 {name=l215 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 9580 480 0 0 {name=l216 sig_type=std_logic lab=boost_gate}
C {lab_pin.sym} 9620 510 0 1 {name=l217 sig_type=std_logic lab=vrep_pa}
C {lab_pin.sym} 9620 480 0 1 {name=l218 sig_type=std_logic lab=vss}
T {follower that charges Ccpl through Rg2; gate near vss once settled} 9840 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9600 720 0 0 {name=MN_BOOST_HOLD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9620 690 0 1 {name=l219 sig_type=std_logic lab=boost_gate}
C {lab_pin.sym} 9580 720 0 0 {name=l220 sig_type=std_logic lab=pdi}
C {lab_pin.sym} 9620 750 0 1 {name=l221 sig_type=std_logic lab=vss}
C {lab_pin.sym} 9620 720 0 1 {name=l222 sig_type=std_logic lab=vss}
T {pd: follower gate low} 9840 710 0 0 0.2 0.2 {}

v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_decap: supply decoupling} -260 -360 0 0 0.4 0.4 {}
C {iopin.sym} -240 -260 0 0 {name=p1 lab=vdd}
C {iopin.sym} -240 -230 0 0 {name=p2 lab=vdd_pa}
C {iopin.sym} -240 -200 0 0 {name=p3 lab=vss}
C {iopin.sym} -240 -170 0 0 {name=p4 lab=vss_pa}
N -100 -30 0 -30 {lab=vdd_pa}
N -100 30 0 30 {lab=vss_pa}
N 0 -30 180 -30 {lab=vdd_pa}
N 0 30 180 30 {lab=vss_pa}
N 180 -30 360 -30 {lab=vdd_pa}
N 180 30 360 30 {lab=vss_pa}
N 360 -30 540 -30 {lab=vdd_pa}
N 360 30 540 30 {lab=vss_pa}
N 540 -30 720 -30 {lab=vdd_pa}
N 540 30 720 30 {lab=vss_pa}
N 720 -30 900 -30 {lab=vdd_pa}
N 720 30 900 30 {lab=vss_pa}
N 900 -30 1080 -30 {lab=vdd_pa}
N 900 30 1080 30 {lab=vss_pa}
N 1080 -30 1260 -30 {lab=vdd_pa}
N 1080 30 1260 30 {lab=vss_pa}
N 1260 -30 1440 -30 {lab=vdd_pa}
N 1260 30 1440 30 {lab=vss_pa}
N 1440 -30 1620 -30 {lab=vdd_pa}
N 1440 30 1620 30 {lab=vss_pa}
N 1620 -30 1800 -30 {lab=vdd_pa}
N 1620 30 1800 30 {lab=vss_pa}
N 1800 -30 1980 -30 {lab=vdd_pa}
N 1800 30 1980 30 {lab=vss_pa}
N 1980 -30 2160 -30 {lab=vdd_pa}
N 1980 30 2160 30 {lab=vss_pa}
N 2160 -30 2340 -30 {lab=vdd_pa}
N 2160 30 2340 30 {lab=vss_pa}
N 2340 -30 2520 -30 {lab=vdd_pa}
N 2340 30 2520 30 {lab=vss_pa}
N 2520 -30 2700 -30 {lab=vdd_pa}
N 2520 30 2700 30 {lab=vss_pa}
N 2700 -30 2880 -30 {lab=vdd_pa}
N 2700 30 2880 30 {lab=vss_pa}
N 2880 -30 3060 -30 {lab=vdd_pa}
N 2880 30 3060 30 {lab=vss_pa}
N 3060 -30 3240 -30 {lab=vdd_pa}
N 3060 30 3240 30 {lab=vss_pa}
N 3240 -30 3420 -30 {lab=vdd_pa}
N 3240 30 3420 30 {lab=vss_pa}
N 3420 -30 3600 -30 {lab=vdd_pa}
N 3420 30 3600 30 {lab=vss_pa}
N 3600 -30 3780 -30 {lab=vdd_pa}
N 3600 30 3780 30 {lab=vss_pa}
N 3780 -30 3960 -30 {lab=vdd_pa}
N 3780 30 3960 30 {lab=vss_pa}
N 3960 -30 4140 -30 {lab=vdd_pa}
N 3960 30 4140 30 {lab=vss_pa}
C {lab_pin.sym} -100 -30 0 0 {name=l1 sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} -100 30 0 0 {name=l2 sig_type=std_logic lab=vss_pa}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C_PA1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 180 0 0 0 {name=C_PA2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=C_PA3 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 540 0 0 0 {name=C_PA4 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=C_PA5 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C_PA6 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1080 0 0 0 {name=C_PA7 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1260 0 0 0 {name=C_PA8 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1440 0 0 0 {name=C_PA9 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1620 0 0 0 {name=C_PA10 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C_PA11 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1980 0 0 0 {name=C_PA12 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2160 0 0 0 {name=C_PA13 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2340 0 0 0 {name=C_PA14 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2520 0 0 0 {name=C_PA15 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2700 0 0 0 {name=C_PA16 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2880 0 0 0 {name=C_PA17 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3060 0 0 0 {name=C_PA18 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3240 0 0 0 {name=C_PA19 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3420 0 0 0 {name=C_PA20 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3600 0 0 0 {name=C_PA21 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3780 0 0 0 {name=C_PA22 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3960 0 0 0 {name=C_PA23 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4140 0 0 0 {name=C_PA24 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
N -100 170 0 170 {lab=vdd}
N -100 230 0 230 {lab=vss}
N 0 170 180 170 {lab=vdd}
N 0 230 180 230 {lab=vss}
N 180 170 360 170 {lab=vdd}
N 180 230 360 230 {lab=vss}
N 360 170 540 170 {lab=vdd}
N 360 230 540 230 {lab=vss}
N 540 170 720 170 {lab=vdd}
N 540 230 720 230 {lab=vss}
N 720 170 900 170 {lab=vdd}
N 720 230 900 230 {lab=vss}
N 900 170 1080 170 {lab=vdd}
N 900 230 1080 230 {lab=vss}
N 1080 170 1260 170 {lab=vdd}
N 1080 230 1260 230 {lab=vss}
C {lab_pin.sym} -100 170 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 230 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C_DD1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 180 200 0 0 {name=C_DD2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 360 200 0 0 {name=C_DD3 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 540 200 0 0 {name=C_DD4 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 720 200 0 0 {name=C_DD5 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 900 200 0 0 {name=C_DD6 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1080 200 0 0 {name=C_DD7 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1260 200 0 0 {name=C_DD8 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
N -100 370 0 370 {lab=vdd_damp}
N -100 430 0 430 {lab=vss}
N 0 370 180 370 {lab=vdd_damp}
N 0 430 180 430 {lab=vss}
N 180 370 360 370 {lab=vdd_damp}
N 180 430 360 430 {lab=vss}
N 360 370 540 370 {lab=vdd_damp}
N 360 430 540 430 {lab=vss}
N 540 370 720 370 {lab=vdd_damp}
N 540 430 720 430 {lab=vss}
N 720 370 900 370 {lab=vdd_damp}
N 720 430 900 430 {lab=vss}
N 900 370 1080 370 {lab=vdd_damp}
N 900 430 1080 430 {lab=vss}
N 1080 370 1260 370 {lab=vdd_damp}
N 1080 430 1260 430 {lab=vss}
C {lab_pin.sym} -100 370 0 0 {name=l5 sig_type=std_logic lab=vdd_damp}
C {lab_pin.sym} -100 430 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C_DR1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 180 400 0 0 {name=C_DR2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 360 400 0 0 {name=C_DR3 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 540 400 0 0 {name=C_DR4 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 720 400 0 0 {name=C_DR5 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 900 400 0 0 {name=C_DR6 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1080 400 0 0 {name=C_DR7 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1260 400 0 0 {name=C_DR8 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
N 1260 170 1400 170 {lab=vdd}
N 1400 170 1400 270 {lab=vdd}
N 1400 330 1400 370 {lab=vdd_damp}
N 1260 370 1400 370 {lab=vdd_damp}
C {sg13g2_pr/rppd.sym} 1400 300 0 0 {name=R_DAMP w=20e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}

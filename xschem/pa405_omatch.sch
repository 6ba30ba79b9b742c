v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa405_omatch: drain tank and DC block} -260 -360 0 0 0.4 0.4 {}
C {iopin.sym} -240 -280 0 0 {name=p1 lab=drain}
C {iopin.sym} -240 -250 0 0 {name=p2 lab=rfout}
C {iopin.sym} -240 -220 0 0 {name=p3 lab=vdd_pa}
N -200 -30 0 -30 {lab=drain}
N 0 -30 240 -30 {lab=drain}
N 240 -30 480 -30 {lab=drain}
N 480 -30 720 -30 {lab=drain}
N 720 -30 960 -30 {lab=drain}
N 960 -30 1180 -30 {lab=drain}
N 1180 -30 1400 -30 {lab=drain}
N 1400 -30 1620 -30 {lab=drain}
N 1620 -30 1840 -30 {lab=drain}
N 1840 -30 2060 -30 {lab=drain}
N -200 -90 0 -90 {lab=vdd_pa}
N 0 -90 240 -90 {lab=vdd_pa}
N 240 -90 480 -90 {lab=vdd_pa}
N 480 -90 720 -90 {lab=vdd_pa}
N 960 30 1180 30 {lab=rfout}
N 1180 30 1400 30 {lab=rfout}
N 1400 30 1620 30 {lab=rfout}
N 1620 30 1840 30 {lab=rfout}
N 1840 30 2060 30 {lab=rfout}
N 2060 30 2180 30 {lab=rfout}
C {lab_pin.sym} -200 -30 0 0 {name=l1 sig_type=std_logic lab=drain}
C {lab_pin.sym} -200 -90 0 0 {name=l2 sig_type=std_logic lab=vdd_pa}
C {sg13g2_pr/cap_cmim.sym} 0 -60 2 1 {name=C1 model=cap_cmim w=67.7e-6 l=67.7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 240 -60 2 1 {name=C2 model=cap_cmim w=67.7e-6 l=67.7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 480 -60 2 1 {name=C3 model=cap_cmim w=67.7e-6 l=67.7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 720 -60 2 1 {name=C4 model=cap_cmim w=67.7e-6 l=67.7e-6 m=1 spiceprefix=X}
T {Ctank 4 x 6.9 pF across Lc (one 4.5 mm bondwire loop):
loaded Q 3.5 with the 50 ohm load line. It sits across
its own coil} 0 -190 0 0 0.2 0.2 {}
T {Lc off-cell} 780 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=C5 model=cap_cmim w=66.67e-6 l=66.67e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1180 0 0 0 {name=C6 model=cap_cmim w=66.67e-6 l=66.67e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=C7 model=cap_cmim w=66.67e-6 l=66.67e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1620 0 0 0 {name=C8 model=cap_cmim w=66.67e-6 l=66.67e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1840 0 0 0 {name=C9 model=cap_cmim w=66.67e-6 l=66.67e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2060 0 0 0 {name=C10 model=cap_cmim w=66.67e-6 l=66.67e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2180 30 0 1 {name=l3 sig_type=std_logic lab=rfout}
T {Cdc_out 6 x 6.7 pF = 40 pF: 10 ohm in series,
taken into the tank's tuning} 1400 60 0 0 0.2 0.2 {}

v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa405_imatch: DC block, source termination and gate coupling} -260 -260 0 0 0.4 0.4 {}
C {iopin.sym} -240 -160 0 0 {name=p1 lab=rfin}
C {iopin.sym} -240 -130 0 0 {name=p2 lab=gate}
C {iopin.sym} -240 -100 0 0 {name=p3 lab=vss}
N -120 -30 0 -30 {lab=rfin}
N 0 -30 180 -30 {lab=rfin}
N 180 -30 360 -30 {lab=rfin}
N 360 -30 540 -30 {lab=rfin}
N 540 -30 720 -30 {lab=rfin}
N 720 -30 900 -30 {lab=rfin}
N 0 30 180 30 {lab=term}
N 180 30 360 30 {lab=term}
N 360 30 540 30 {lab=term}
N 540 30 720 30 {lab=term}
N 720 30 900 30 {lab=term}
N 900 30 1080 30 {lab=term}
N 1080 30 1180 30 {lab=term}
N 1180 30 1260 30 {lab=term}
N 1080 90 1080 130 {lab=vss}
N 1320 30 1440 30 {lab=gate}
C {lab_pin.sym} -120 -30 0 0 {name=l1 sig_type=std_logic lab=rfin}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 180 0 0 0 {name=C2 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=C3 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 540 0 0 0 {name=C4 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=C5 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C6 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
T {Cdc_in 6 x 7.35 pF = 44 pF: 9 ohm at 403.5 MHz.
Rterm holds it at 0 V, so nothing charges on enable} 300 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 60 0 0 {name=R1 w=12e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 130 0 0 {name=l2 sig_type=std_logic lab=vss}
T {Rterm about 50 ohm: terminates the source. A step-up
to the gate would need 60 to 80 nH} 900 170 0 0 0.2 0.2 {}
C {lab_wire.sym} 1180 30 0 0 {name=l4 sig_type=std_logic lab=term}
C {sg13g2_pr/cap_cmim.sym} 1290 30 3 0 {name=C7 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 30 0 1 {name=l3 sig_type=std_logic lab=gate}
T {Cc 2 pF: passes 0.13 V to the M3 gate,
tau = 11 ns with Rg1 (5.2 kohm)} 1200 -70 0 0 0.2 0.2 {}

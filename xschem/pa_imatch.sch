v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_imatch: input L-section, shunt arm and DC block} -260 -260 0 0 0.4 0.4 {}
N -100 -30 0 -30 {lab=rfin}
N 0 -30 200 -30 {lab=rfin}
N 0 30 200 30 {lab=lg1}
N 200 30 340 30 {lab=lg1}
N 520 30 640 30 {lab=gate}
N 640 90 640 120 {lab=vss}
C {iopin.sym} -240 -160 0 0 {name=p1 lab=rfin}
C {iopin.sym} -240 -130 0 0 {name=p2 lab=lg1}
C {iopin.sym} -240 -100 0 0 {name=p3 lab=gate}
C {iopin.sym} -240 -70 0 0 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 -30 0 0 {name=lxC1a sig_type=std_logic lab=rfin}
C {lab_pin.sym} 340 30 0 1 {name=lxC1b sig_type=std_logic lab=lg1}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C3 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
T {Cdc_in 2 pF: 32 ohm at 2.45 GHz,
folded into Lg's reactance} 0 50 0 0 0.2 0.2 {}
T {Lg off-cell} 390 12 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 60 0 0 {name=C2 model=cap_cmim w=15.2e-6 l=15.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l3 sig_type=std_logic lab=gate}
C {lab_pin.sym} 640 120 0 0 {name=l4 sig_type=std_logic lab=vss}
T {Cin 0.35 pF: with the M3 gate, the shunt arm
of a Q = 3 match to Rg1, centred at rated drive} 760 40 0 0 0.2 0.2 {}

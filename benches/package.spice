* package: bondwires of the supply and ground pins

* Each ground pin has its own bondwire to the board, and the two run side by
* side (k = 0.3). ground_nh sets both, for the package sweep.
.param ground_nh = 0.5

.subckt package board_vdd board_vdd_pa board die_vdd die_vdd_pa die_vss die_vss_pa
lvdd board_vdd vdd_wire 1n
rvdd vdd_wire die_vdd 0.1
lvdd_pa board_vdd_pa vdd_pa_wire 1n
rvdd_pa vdd_pa_wire die_vdd_pa 0.1
lvss board vss_wire {ground_nh * 1n}
rvss vss_wire die_vss 0.05
lvss_pa board vss_pa_wire {ground_nh * 1n}
rvss_pa vss_pa_wire die_vss_pa 0.05
kground lvss lvss_pa 0.3
.ends package

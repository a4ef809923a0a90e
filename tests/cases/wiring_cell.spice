* Written for tests/test_wiring.py: one cell with capacitors in the forms Magic writes and one in the other order
.subckt cell_x in out vdd vss
X0 out in vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.35
X1 out in vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=4
Cw0 in out 1.5e-16
Cw1 in vdd 2.0e-15
Cw2 vss in 1.0f
Cw3 out vss 0.3f
C4 vdd vss 300a
.ends cell_x
.subckt cell_y in out vdd vss
Cw0 in out 9e-15
.ends cell_y

* Written for tests/test_load_time.py: two levels of subcircuits, an unused one, capacitors, a continuation line
* and comments. The top level holds 2 pairs of 5 devices and 1 unit of 2, so 12 kit devices.
.subckt unit in out vdd vss
X0 out in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X1 out in vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 l=0.35
C0 in out 1f
.ends unit
.subckt pair in out vdd vss
X0 in mid vdd vss unit
X1 mid out vdd vss unit
X2 out vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 $ holds out low at rest
C1 mid vss 0.5f
.ends pair
.subckt spare a b
X0 a b b b sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
.ends spare
x1 a b vdd 0 pair
x2 b c vdd 0 pair
x3 c d vdd 0 unit
.end

* Five-stage ring of one delay cell, schematic or extracted, at 100 mV
.include corner.spice
.include stage.spice
.option gmin=1e-15
.temp 27

* SUPPLY RAMP OVER 1 MS, NO FORCED NODE
vdd vdd 0 pwl(0 0 1m 0.1)
x1 n1 n2 vdd 0 stage
x2 n2 n3 vdd 0 stage
x3 n3 n4 vdd 0 stage
x4 n4 n5 vdd 0 stage
x5 n5 n1 vdd 0 stage

.control
set num_threads=1
save n1
tran 20u 120m 0 100u
meas tran early when v(n1)=0.05 rise=4
meas tran late when v(n1)=0.05 rise=12
let hz = 8 / (late - early)
print hz
.endc
.end

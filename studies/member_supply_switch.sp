* Member supply switch: pfet header with an nfet clamp or a pfet clamp, no ring load
.param supply=0.1
.include corner.spice
.option gmin=1e-15
vdd vdd 0 {supply}

* NFET CLAMP, SEL_N LOW (SELECTED) AND HIGH (UNSELECTED)
.subckt nclamp rail gate vdd ratio=1
xh rail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xc rail gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 m={ratio}
.ends nclamp

* PFET CLAMP ON A COMPLEMENTARY STRAP (SEL HIGH WHEN SELECTED)
.subckt pclamp rail gate_n gate vdd ratio=1
xh rail gate_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xc 0 gate rail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m={ratio}
.ends pclamp

* COPIES AT CLAMP-TO-HEADER WIDTH RATIOS FROM 0.01 TO 30000
xns0 ns0 0 vdd nclamp ratio=0.01
xnu0 nu0 vdd vdd nclamp ratio=0.01
xps0 ps0 0 vdd vdd pclamp ratio=0.01
xpu0 pu0 vdd 0 vdd pclamp ratio=0.01
xns1 ns1 0 vdd nclamp ratio=0.03
xnu1 nu1 vdd vdd nclamp ratio=0.03
xps1 ps1 0 vdd vdd pclamp ratio=0.03
xpu1 pu1 vdd 0 vdd pclamp ratio=0.03
xns2 ns2 0 vdd nclamp ratio=0.1
xnu2 nu2 vdd vdd nclamp ratio=0.1
xps2 ps2 0 vdd vdd pclamp ratio=0.1
xpu2 pu2 vdd 0 vdd pclamp ratio=0.1
xns3 ns3 0 vdd nclamp ratio=0.3
xnu3 nu3 vdd vdd nclamp ratio=0.3
xps3 ps3 0 vdd vdd pclamp ratio=0.3
xpu3 pu3 vdd 0 vdd pclamp ratio=0.3
xns4 ns4 0 vdd nclamp ratio=1
xnu4 nu4 vdd vdd nclamp ratio=1
xps4 ps4 0 vdd vdd pclamp ratio=1
xpu4 pu4 vdd 0 vdd pclamp ratio=1
xns5 ns5 0 vdd nclamp ratio=3
xnu5 nu5 vdd vdd nclamp ratio=3
xps5 ps5 0 vdd vdd pclamp ratio=3
xpu5 pu5 vdd 0 vdd pclamp ratio=3
xns6 ns6 0 vdd nclamp ratio=10
xnu6 nu6 vdd vdd nclamp ratio=10
xps6 ps6 0 vdd vdd pclamp ratio=10
xpu6 pu6 vdd 0 vdd pclamp ratio=10
xns7 ns7 0 vdd nclamp ratio=30
xnu7 nu7 vdd vdd nclamp ratio=30
xps7 ps7 0 vdd vdd pclamp ratio=30
xpu7 pu7 vdd 0 vdd pclamp ratio=30
xns8 ns8 0 vdd nclamp ratio=100
xnu8 nu8 vdd vdd nclamp ratio=100
xps8 ps8 0 vdd vdd pclamp ratio=100
xpu8 pu8 vdd 0 vdd pclamp ratio=100
xns9 ns9 0 vdd nclamp ratio=300
xnu9 nu9 vdd vdd nclamp ratio=300
xps9 ps9 0 vdd vdd pclamp ratio=300
xpu9 pu9 vdd 0 vdd pclamp ratio=300
xns10 ns10 0 vdd nclamp ratio=1000
xnu10 nu10 vdd vdd nclamp ratio=1000
xps10 ps10 0 vdd vdd pclamp ratio=1000
xpu10 pu10 vdd 0 vdd pclamp ratio=1000
xns11 ns11 0 vdd nclamp ratio=3000
xnu11 nu11 vdd vdd nclamp ratio=3000
xps11 ps11 0 vdd vdd pclamp ratio=3000
xpu11 pu11 vdd 0 vdd pclamp ratio=3000
xns12 ns12 0 vdd nclamp ratio=10000
xnu12 nu12 vdd vdd nclamp ratio=10000
xps12 ps12 0 vdd vdd pclamp ratio=10000
xpu12 pu12 vdd 0 vdd pclamp ratio=10000
xns13 ns13 0 vdd nclamp ratio=30000
xnu13 nu13 vdd vdd nclamp ratio=30000
xps13 ps13 0 vdd vdd pclamp ratio=30000
xpu13 pu13 vdd 0 vdd pclamp ratio=30000

.control
set num_threads=1
op
print all
.endc
.end

* oscillator test fixture

* supplies, split to read the oscillator and divider power
vdd vdd 0 {vdd}
vvco vdd_vco 0 {vdd}
vdiv vdd_div 0 {vdd}

* reference current
xbias vdd 0 bias bias

* tuning voltage and bank code through kit buffers
vvt vtune 0 0.9
vbank0 bank0_src 0 0
vbank1 bank1_src 0 0
vbank2 bank2_src 0 0
xbb0 bank0_src 0 0 vdd vdd bank0 sky130_fd_sc_hd__buf_2
xbb1 bank1_src 0 0 vdd vdd bank1 sky130_fd_sc_hd__buf_2
xbb2 bank2_src 0 0 vdd vdd bank2 sky130_fd_sc_hd__buf_2

* tank and divider
xcoil tank_p tank_n coil
xvco vdd_vco 0 tank_p tank_n vtune bank0 bank1 bank2 bias vco
xdiv vdd_div 0 tank_p tank_n i_p i_n q_p q_n bias div2

* routes to the lanes
cw_route_i_p i_p 0 40f ; 400 um to four lanes and the divider
cw_route_i_n i_n 0 40f ; 400 um
cw_route_q_p q_p 0 40f ; 400 um to four lanes and the dummy
cw_route_q_n q_n 0 40f ; 400 um

* I converters: four lanes at 0 and 180 degrees, then the MMD
xci1 vdd 0 i_p i_n ph0_1 bias cml2cmos
xci2 vdd 0 i_p i_n ph0_2 bias cml2cmos
xci3 vdd 0 i_p i_n ph0_3 bias cml2cmos
xci4 vdd 0 i_p i_n ph0_4 bias cml2cmos
xci5 vdd 0 i_n i_p ph180_1 bias cml2cmos
xci6 vdd 0 i_n i_p ph180_2 bias cml2cmos
xci7 vdd 0 i_n i_p ph180_3 bias cml2cmos
xci8 vdd 0 i_n i_p ph180_4 bias cml2cmos
xci9 vdd 0 i_p i_n mmd_ck bias cml2cmos

* Q converters: four lanes at 90 and 270 degrees, then the dummy
xcq1 vdd 0 q_p q_n ph90_1 bias cml2cmos
xcq2 vdd 0 q_p q_n ph90_2 bias cml2cmos
xcq3 vdd 0 q_p q_n ph90_3 bias cml2cmos
xcq4 vdd 0 q_p q_n ph90_4 bias cml2cmos
xcq5 vdd 0 q_n q_p ph270_1 bias cml2cmos
xcq6 vdd 0 q_n q_p ph270_2 bias cml2cmos
xcq7 vdd 0 q_n q_p ph270_3 bias cml2cmos
xcq8 vdd 0 q_n q_p ph270_4 bias cml2cmos
xcq9 vdd 0 q_p q_n dummy_ck bias cml2cmos

* Load the MMD converter with the 15 um of gate that the first TSPC cell
* hangs on its clock. The cell itself stops the operating point at fast,
* because its dynamic nodes float.
cw_mmd_ck mmd_ck 0 3f ; 30 um
xmmd_ckn mmd_ckb mmd_ck 0 0 sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmmd_ckp mmd_ckb mmd_ck vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
cw_dummy_ck dummy_ck 0 2f ; stub matching the MMD converter's route

* Tilt the tank and the divider state at the start. A symmetric operating
* point would otherwise hold both for many cycles.
.ic v(tank_p)=0.91 v(tank_n)=0.89 v(i_p)=1.7 v(i_n)=1.5

* Guide the operating point. From a zero guess the varactor model overflows
* its cosh() in the first Newton steps, and with the varactor gates on their
* own bias resistors gmin stepping fails too, so go straight to source stepping
* and give the first Newton pass more iterations.
.nodeset v(tank_p)=0.95 v(tank_n)=0.95 v(xvco.tail)=0.17 v(xvco.gp)=1.15 v(xvco.gn)=1.15
.options gminsteps=0 itl1=300

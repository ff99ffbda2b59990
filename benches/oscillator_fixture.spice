* oscillator test fixture

* supplies, split to read the oscillator and divider power
vdd vdd 0 {vdd}
vvco vdd_vco 0 {vdd}
vdiv vdd_div 0 {vdd}

* reference current
xbias vdd 0 bias itail igate iamp bias

* tuning voltage and bank code through kit buffers
vvt vtune_hold 0 0.9
vstep vtune vtune_hold pulse(0 {vtune_step} {step_time} 10p 10p 1 2)
.param vtune_step=0 step_time=1
vbank0 bank0_src 0 0
vbank1 bank1_src 0 0
vbank2 bank2_src 0 0
xbb0 bank0_src 0 0 vdd vdd bank0 sky130_fd_sc_hd__buf_2
xbb1 bank1_src 0 0 vdd vdd bank1 sky130_fd_sc_hd__buf_2
xbb2 bank2_src 0 0 vdd vdd bank2 sky130_fd_sc_hd__buf_2

* precharge control, high for the first part of the run
vsettle settle_src 0 pwl(0 {vdd * settle_level} {settle_end} {vdd * settle_level} {settle_end + 100p} 0)
.param settle_level=1 settle_end=100n
xbs settle_src 0 0 vdd vdd settle sky130_fd_sc_hd__buf_2

* tank and divider
xcoil tank_p tank_n coil
xvco vdd_vco 0 tank_p tank_n vtune bank0 bank1 bank2 settle itail igate iamp vco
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

* Guide the operating point with a guess for every bias node and converter
* output, so that the first Newton pass converges. When it fails, source
* stepping swings the varactor gates far enough to overflow the model's cosh().
.nodeset v(xbias.start)=0.006 v(xbias.nb)=0.58 v(xbias.pb)=0.56 v(xbias.ns)=0.056
.nodeset v(xbias.ve)=0.8 v(xbias.vr)=0.8 v(xbias.fold)=0.54 v(xbias.og)=0.5
.nodeset v(bias)=0.78 v(itail)=0.78 v(igate)=1.16 v(iamp)=0.78
.nodeset v(xvco.biasf)=0.79 v(xvco.tail)=0.1 v(xvco.vbe)=0.8 v(xvco.vref)=1.2
.nodeset v(xvco.amp_s)=0.42 v(xvco.amp_d)=0.55 v(xvco.vgate)=1.2 v(xvco.gp)=1.2 v(xvco.gn)=1.2
.nodeset v(tank_p)=0.95 v(tank_n)=0.95

* Guess both latches' outputs in the state that the .ic tilts them to.
* Started from 0 V, the first Newton pass has to find the latches' own state,
* and fails in some mismatch samples and, on the extracted divide-by-2, at fast.
.nodeset v(i_p)=1.7 v(i_n)=1.5
.nodeset v(q_p)=1.8 v(q_n)=1.4

* Start the bank nodes at ground whatever the code. At fast the first Newton
* pass fails when an on bit's nodes are left free, and a wrong guess of 0 on an
* off bit does no harm.
.nodeset v(xvco.s0p)=0 v(xvco.s0n)=0 v(xvco.off0)=0 v(xvco.s1p)=0 v(xvco.s1n)=0 v(xvco.off1)=0
.nodeset v(xvco.s2p)=0 v(xvco.s2n)=0 v(xvco.off2)=0

* Set the converter outputs to the divider's held state. At -40 C the first
* Newton pass fails without them.
.nodeset v(ph0_1)=1.8 v(ph0_2)=1.8 v(ph0_3)=1.8 v(ph0_4)=1.8 v(mmd_ck)=1.8 v(mmd_ckb)=0
.nodeset v(ph180_1)=0 v(ph180_2)=0 v(ph180_3)=0 v(ph180_4)=0
.nodeset v(ph90_1)=1.8 v(ph90_2)=1.8 v(ph90_3)=1.8 v(ph90_4)=1.8 v(dummy_ck)=1.8
.nodeset v(ph270_1)=0 v(ph270_2)=0 v(ph270_3)=0 v(ph270_4)=0

* fall back straight to source stepping
.options gminsteps=0 itl1=300

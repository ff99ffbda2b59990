* lobbyclock analog top
.subckt lobbyclock vdd vss ref div late
+ bank0 bank1 bank2 icp0 icp1 icp2 bal0 bal1 bal2 bal3 bal4 bal5 force0 force1 settle
+ code0 code1 code2 code3 code4 code5 code6 code7 r0 r1 r2 r3 r4
+ l0_ph0 l0_ph90 l0_ph180 l0_ph270 l1_ph0 l1_ph90 l1_ph180 l1_ph270
+ l2_ph0 l2_ph90 l2_ph180 l2_ph270 l3_ph0 l3_ph90 l3_ph180 l3_ph270

* bias
xbias vdd vss bias itail igate iamp bias

* reference path
xrefbuf ref vss vss vdd vdd ref_buf sky130_fd_sc_hd__clkbuf_4
xdtc vdd vss ref_buf ref_dly code0 code1 code2 code3 code4 code5 code6 code7 bias dtc
xpfd vdd vss ref_dly div up upb dn dnb pfd
xbbpd vdd vss ref_dly div late bbpd

* pump and filter
xcp vdd vss up upb dn dnb vtune icp0 icp1 icp2 bal0 bal1 bal2 bal3 bal4 bal5 force0 force1 bias cp
xfilter vtune vss loop_filter

* oscillator and tank
xvco vdd vss tank_p tank_n vtune bank0 bank1 bank2 settle itail igate iamp vco
xcoil tank_p tank_n coil

* divide-by-2 and feedback divider
xdiv2 vdd vss tank_p tank_n i_p i_n q_p q_n bias div2
xconv_mmd vdd vss i_p i_n ck_mmd bias cml2cmos
xconv_dummy vdd vss q_p q_n dummy_out bias cml2cmos
xmmd vdd vss ck_mmd r0 r1 r2 r3 r4 div mmd

* lane drivers
xlane0 vdd vss i_p i_n q_p q_n l0_ph0 l0_ph90 l0_ph180 l0_ph270 bias lane_driver
xlane1 vdd vss i_p i_n q_p q_n l1_ph0 l1_ph90 l1_ph180 l1_ph270 bias lane_driver
xlane2 vdd vss i_p i_n q_p q_n l2_ph0 l2_ph90 l2_ph180 l2_ph270 bias lane_driver
xlane3 vdd vss i_p i_n q_p q_n l3_ph0 l3_ph90 l3_ph180 l3_ph270 bias lane_driver

* estimated wire loads
cw_ref_dly ref_dly vss 8f     ; 80 um to detector, sampler
cw_div div vss 15f            ; 150 um to detector, sampler, logic
cw_vtune vtune vss 10f        ; 100 um pump to filter and oscillator
cw_tank_p tank_p vss 5f       ; 50 um wide met5 to divide-by-2
cw_tank_n tank_n vss 5f
cw_i_p i_p vss 20f            ; 200 um bus along four lanes
cw_i_n i_n vss 20f
cw_q_p q_p vss 20f
cw_q_n q_n vss 20f
cw_ck_mmd ck_mmd vss 3f       ; 30 um
cw_dummy dummy_out vss 2f     ; stub matching the converter to the divider
.ends

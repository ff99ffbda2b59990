* multi-modulus divider, 8 to 31
.subckt mmd vdd vss ck r0 r1 r2 r3 r4 div

* chain four cells
xcell0 vdd vss ck c1 m1 m0 p0 tspc23
xcell1 vdd vss c1 c2 m2 m1 p1 tspc23
xcell2 vdd vss c2 c3 mod2 m2 p2 tspc23
xcell3 vdd vss ck3 c4 vdd m3 p3 tspc23
cw_c1 c1 vss 2f   ; 20 um
cw_c2 c2 vss 2f   ; 20 um
cw_c3 c3 vss 3f   ; 30 um
cw_ck3 ck3 vss 2f   ; 20 um
cw_m1 m1 vss 2f   ; 20 um
cw_m2 m2 vss 4f   ; 40 um, to cell 1 and the retiming flop
cw_m3 m3 vss 2f   ; 20 um
cw_mod2 mod2 vss 2f   ; 20 um

* park the fourth cell while it is bypassed
* Its clock is gated low while c3 is low, just after the cell has fired, so it re-enters aligned.
* After power-up in three-cell mode the parked state is unknown, and the first ratio of 16 or more may come out short.
xgateck3 c3 ext vss vss vdd vdd ck3 sky130_fd_sc_hd__and2_1
xgatemod2 m3 ext_n vss vss vdd vdd mod2 sky130_fd_sc_hd__or2_1

* retime m2 to ck
* A TSPC flop of its own, because the kit's flop, with its own capacitance, stops toggling at 1.75 GHz at slow.
xretime vdd vss ck m2 divq retime
xdivbuf divq vss vss vdd vdd div sky130_fd_sc_hd__clkbuf_16 ; about 40 ps edges (20 to 80 %) like ref_dly's, because a slow div edge offsets the pump's charge
cw_divq divq vss 1f   ; 10 um
cw_div div vss 6f   ; 60 um, to the capture flops and the port

* capture r on the rising edge of div
* Each cell reads its program bit at least three ck periods after this edge, so the r standing at
* div edge k sets the count from edge k to edge k+1.
xcap0 div r0 vss vss vdd vdd p0 sky130_fd_sc_hd__dfxtp_1
xcap1 div r1 vss vss vdd vdd p1 sky130_fd_sc_hd__dfxtp_1
xcap2 div r2 vss vss vdd vdd p2 sky130_fd_sc_hd__dfxtp_1
xcap3 div r3 vss vss vdd vdd p3 sky130_fd_sc_hd__dfxtp_1
xcap4 div r4 vss vss vdd vdd ext ext_n sky130_fd_sc_hd__dfxbp_1
cw_p0 p0 vss 2f   ; 20 um
cw_p1 p1 vss 2f   ; 20 um
cw_p2 p2 vss 2f   ; 20 um
cw_p3 p3 vss 2f   ; 20 um
cw_ext ext vss 2f   ; 20 um
cw_ext_n ext_n vss 2f   ; 20 um
.ends

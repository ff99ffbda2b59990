* digital-to-time converter
.subckt dtc vdd vss ref ref_dly code0 code1 code2 code3 code4 code5 code6 code7 bias

* mirror the reference
XMb1 pbias bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 20 uA
XMb2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMb3 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMb4 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit of the ramp source
xcb nbias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; holds nbias against the ramp switch kick

* buffer the reference
XMi1 refn ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi2 refn ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi3 refi refn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives the wide precharge device
XMi4 refi refn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* switch the ramp current
XMs1 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 0.8 mA ramp current
XMs2 ramp refi tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMs3 ramp refi vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; precharges the full bank in about 2 ns at slow, so the code may arrive late in the low half
cw_ramp ramp vss 10f ; 100 um across the bank

* load the ramp with the code
XMc0 sd0 ramp sd0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.68 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; MOS gate unit, about 3 fF (3.5 ps) with its channel at vss, since a MIM unit this small is impractical
XMn0 sd0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp0 sd0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc1 sd1 ramp sd1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMn1 sd1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp1 sd1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc2 sd2 ramp sd2 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.68 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMn2 sd2 code2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2 sd2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMc3 sd3 ramp sd3 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.68 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XMn3 sd3 code3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp3 sd3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc4 sd4 ramp sd4 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.68 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
XMn4 sd4 code4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp4 sd4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc5 sd5 ramp sd5 vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.68 ad=7.7952 as=7.7952 pd=54.34 ps=54.34
XMn5 sd5 code5 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMp5 sd5 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc6 sd6 ramp sd6 vss sky130_fd_pr__nfet_01v8 w=53.76 l=0.68 ad=15.5904 as=15.5904 pd=108.1 ps=108.1
XMn6 sd6 code6 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMp6 sd6 code6 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMc7 sd7 ramp sd7 vss sky130_fd_pr__nfet_01v8 w=107.52 l=0.68 ad=31.1808 as=31.1808 pd=215.62 ps=215.62
XMn7 sd7 code7 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; scaled with the bit so every bit settles with the same time constant
XMp7 sd7 code7 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* sharpen the edge
XMo1 sharp1 ramp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMo2 sharp1 ramp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMo3 sharp2 sharp1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMo4 sharp2 sharp1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMo5 ref_dly sharp2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMo6 ref_dly sharp2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
cw_ref_dly ref_dly vss 10f ; 100 um to the detectors
.ends

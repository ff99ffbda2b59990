* current-steering charge pump
.subckt cp vdd vss up upb dn dnb vtune icp0 icp1 icp2 bal0 bal1 bal2 bal3 force0 force1 bias

* invert and decode the control bits
xi0p force0b force0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi0n force0b force0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi1p force1b force1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n force1b force1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnr1 nor_mid force0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr2 released force1 nor_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr3 released force0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnr4 released force1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2p forced released vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n forced released vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xib0p bal0b bal0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib0n bal0b bal0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xib1p bal1b bal1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib1n bal1b bal1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xib2p bal2b bal2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib2n bal2b bal2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xib3p bal3b bal3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib3n bal3b bal3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* scale the reference with the icp code
xr0a leg0 bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 20 uA unit, the bias block's own diode, so every leg mirrors it without the narrow-width error
xr0b leg0 bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; two units always on, so code 0 gives 0.4 of the 100 uA nominal
xr1 leg1 bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one unit, a trim step of 0.2
xr2a leg2 bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr2b leg2 bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr3a leg3 bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr3b leg3 bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr3c leg3 bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr3d leg3 bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four units, so code 6 reaches 1.6 times where the slow corner's slope falls to 92 MHz/V
xw0 pref vdd leg0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; always on, matches the code switches
xw1 pref icp0 leg1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um a unit, so every unit sees the same drop
xw2 pref icp1 leg2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xw3 pref icp2 leg3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bias the cascodes
xpb pcas bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.75 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about an eighth of the cascode density
xnb ncas pref vdd vdd sky130_fd_pr__pfet_01v8 w=11.2 l=1 ad=3.248 as=3.248 pd=22.98 ps=22.98
xnd ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.75 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one sixth of the cascode density

* mirror the reference to PMOS and back to NMOS
xpr prc pref vdd vdd sky130_fd_pr__pfet_01v8 w=112 l=1 ad=32.48 as=32.48 pd=224.6 ps=224.6 ; 100 uA at code 3, so xup gives 0.92 of Icp
xprc pref pcas prc vdd sky130_fd_pr__pfet_01v8 w=112 l=0.5 ad=32.48 as=32.48 pd=224.6 ps=224.6
xpk pkc pref vdd vdd sky130_fd_pr__pfet_01v8 w=44.8 l=1 ad=12.99 as=12.99 pd=90.18 ps=90.18
xpkc nref pcas pkc vdd sky130_fd_pr__pfet_01v8 w=44.8 l=0.5 ad=12.99 as=12.99 pd=90.18 ps=90.18
xnrc nref ncas nrc vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnr nrc nref vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* hold the sources off while forced
xoff pref released vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* source the up current with balance legs
xup pc pref vdd vdd sky130_fd_pr__pfet_01v8 w=210.2 l=1 ad=60.96 as=60.96 pd=421 ps=421 ; 0.92 of Icp, the balance code adds 0 to 0.30
xbl0 bl0 pref vdd vdd sky130_fd_pr__pfet_01v8 w=4.48 l=1 ad=1.299 as=1.299 pd=9.54 ps=9.54 ; 2 % of Icp, so the range covers the switches' charge at every corner
xbs0 pc bal0b bl0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbl1 bl1 pref vdd vdd sky130_fd_pr__pfet_01v8 w=8.96 l=1 ad=2.598 as=2.598 pd=18.5 ps=18.5
xbs1 pc bal1b bl1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbl2 bl2 pref vdd vdd sky130_fd_pr__pfet_01v8 w=17.92 l=1 ad=5.197 as=5.197 pd=36.42 ps=36.42
xbs2 pc bal2b bl2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbl3 bl3 pref vdd vdd sky130_fd_pr__pfet_01v8 w=35.84 l=1 ad=10.39 as=10.39 pd=72.26 ps=72.26
xbs3 pc bal3b bl3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xupc psrc pcas pc vdd sky130_fd_pr__pfet_01v8 w=224 l=0.5 ad=64.96 as=64.96 pd=448.6 ps=448.6

* sink the down current
xdn nc nref vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6
xdnc nsrc ncas nc vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6

* steer to vtune or to the dump node
xsu1 vtune upb psrc vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsu2 dump up psrc vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsd1 vtune dn nsrc vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsd2 dump dnb nsrc vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold the dump node at vtune
xa1 ba dump btail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa2 bb vtune btail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa3 ba ba vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa4 bb ba vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa5 btail bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa6 dump bb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; 12 times xa4 for zero systematic offset
xa7 dump bias vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; 120 uA
xac bb bz sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF Miller capacitor with a zero resistor
xaz bz dump vss sky130_fd_pr__res_high_po_1p41 l=4
xad dump vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38 ; xa7 sinks less than Icp, so this holds the dump node through a single-sided pulse

* divide vdd for the forced voltages
xl1 vdd lhi_a vss sky130_fd_pr__res_high_po_5p73 l=6.54
xl2 lhi_a lhi vss sky130_fd_pr__res_high_po_5p73 l=6.54
xl3 lhi lmid vss sky130_fd_pr__res_high_po_5p73 l=6.54
xl4 lmid llo vss sky130_fd_pr__res_high_po_5p73 l=6.54
xl5 llo llo_a vss sky130_fd_pr__res_high_po_5p73 l=6.54
xl6 llo_a lbot vss sky130_fd_pr__res_high_po_5p73 l=6.54
xlb lbot forced vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.6 ps=160.6 ; 0.68 mA only while forced, the ladder floats at vdd when released

* select the tap
xtan lhi force0 tap0 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtap lhi force0b tap0 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtbn llo force0b tap0 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtbp llo force0 tap0 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtcn tap0 force1 tap1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtcp tap0 force1b tap1 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtdn lmid force1b tap1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtdp lmid force1 tap1 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xten tap1 forced vtune vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtep tap1 released vtune vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* estimate wire loads
cw_vtune vtune vss 10f ; 100 um to the filter and oscillator
cw_dump dump vss 5f ; 50 um
.ends

* lc oscillator core
.subckt vco vdd vss tank_p tank_n vtune bank0 bank1 bank2 bias

* cross-coupled pairs
xmn1 tank_p tank_n tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; lvt, sized for start-up margin in the lowest band at the slow corner
xmn2 tank_n tank_p tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmp1 tank_p tank_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=140 l=0.35 ad=40.6 as=40.6 pd=280.58 ps=280.58 ; lvt minimum length, lifts the tank common mode to about 1 V
xmp2 tank_n tank_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=140 l=0.35 ad=40.6 as=40.6 pd=280.58 ps=280.58

* tail source and its bias filter
xrbf bias biasf vss sky130_fd_pr__res_high_po_0p35 l=20 ; 20 kOhm
xcbf biasf vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; with the tail gates, keeps tail kicks off the shared bias line
xmt1 tail biasf vss vss sky130_fd_pr__nfet_01v8 w=170 l=1 ad=49.3 as=49.3 pd=340.58 ps=340.58 ; 5 x 0.85 mA from the 5 uA/um mirror, so the lowest band at slow still swings 0.56 V
xmt2 tail biasf vss vss sky130_fd_pr__nfet_01v8 w=170 l=1 ad=49.3 as=49.3 pd=340.58 ps=340.58
xmt3 tail biasf vss vss sky130_fd_pr__nfet_01v8 w=170 l=1 ad=49.3 as=49.3 pd=340.58 ps=340.58
xmt4 tail biasf vss vss sky130_fd_pr__nfet_01v8 w=170 l=1 ad=49.3 as=49.3 pd=340.58 ps=340.58
xmt5 tail biasf vss vss sky130_fd_pr__nfet_01v8 w=170 l=1 ad=49.3 as=49.3 pd=340.58 ps=340.58

* varactor gate bias, one VBE above a flat I x R drop
xmg1 gmir biasf vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 20 uA
xmg2 gmir gmir vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmg3 vgate gmir vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrg vgate vbe vss sky130_fd_pr__res_high_po_0p35 l=20 ; 0.4 V at 20 uA, flat over temperature like the bias current's own I x R
xqg vss vss vbe sky130_fd_pr__pnp_05v5_W3p40L3p40 ; falls about 1.7 mV/K, which offsets most of the tank's own fall in frequency with temperature
xrb vbe vss vss sky130_fd_pr__res_high_po_0p35 l=200 ; 200 kOhm, anchors the node while the operating point ramps the sources, else the varactor model overflows
xcg vgate vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; holds vgate against the tank's kicks through the gate resistors

* fixed tank capacitance
xcf tank_p tank_n sky130_fd_pr__cap_mim_m3_1 w=20.65 l=20.65 ; places the top band

* varactors, gate coupled to the tank and well on vtune
xccp tank_p gp sky130_fd_pr__cap_mim_m3_1 w=36 l=36 ; 2.6 pF, 2.5 times the varactors' largest capacitance, so the coupling keeps most of their tuning range
xccn tank_n gn sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xrgp gp vgate vss sky130_fd_pr__res_high_po_0p35 l=20 ; 20 kOhm, far above the varactor's impedance at 3 GHz
xrgn gn vgate vss sky130_fd_pr__res_high_po_0p35 l=20
xvp1 gp vtune vss sky130_fd_pr__cap_var_lvt w=4 l=0.25 vm=28 ; 28 fingers each by the kit's vm multiplier, which runs the transient three times faster than separate instances
xvp2 gp vtune vss sky130_fd_pr__cap_var_lvt w=4 l=0.25 vm=28 ; narrow short fingers, because wide ones have a Q near 2 at 3 GHz from their well and gate resistance
xvp3 gp vtune vss sky130_fd_pr__cap_var_lvt w=4 l=0.25 vm=28
xvp4 gp vtune vss sky130_fd_pr__cap_var_lvt w=4 l=0.25 vm=28
xvn1 gn vtune vss sky130_fd_pr__cap_var_lvt w=4 l=0.25 vm=28
xvn2 gn vtune vss sky130_fd_pr__cap_var_lvt w=4 l=0.25 vm=28
xvn3 gn vtune vss sky130_fd_pr__cap_var_lvt w=4 l=0.25 vm=28
xvn4 gn vtune vss sky130_fd_pr__cap_var_lvt w=4 l=0.25 vm=28

* bank bit 0, one unit
xc0p tank_p s0p sky130_fd_pr__cap_mim_m3_1 w=9.17 l=9.17 ; unit, about 76 fF differential with the switch on
xc0n tank_n s0n sky130_fd_pr__cap_mim_m3_1 w=9.17 l=9.17
xs0 s0p bank0 s0n vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 ; about 20 Ohm on, so the switched unit keeps a Q near 40
xr0p s0p off0 vss sky130_fd_pr__res_high_po_0p35 l=20 ; 20 kOhm to the inverted bit, so an open switch sees vdd on both sides
xr0n s0n off0 vss sky130_fd_pr__res_high_po_0p35 l=20
xi0p off0 bank0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi0n off0 bank0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bank bit 1, two units
xc1p1 tank_p s1p sky130_fd_pr__cap_mim_m3_1 w=9.17 l=9.17
xc1p2 tank_p s1p sky130_fd_pr__cap_mim_m3_1 w=9.17 l=9.17
xc1n1 tank_n s1n sky130_fd_pr__cap_mim_m3_1 w=9.17 l=9.17
xc1n2 tank_n s1n sky130_fd_pr__cap_mim_m3_1 w=9.17 l=9.17
xs1 s1p bank1 s1n vss sky130_fd_pr__nfet_01v8 w=72 l=0.15 ad=20.88 as=20.88 pd=144.58 ps=144.58
xr1p s1p off1 vss sky130_fd_pr__res_high_po_0p35 l=20
xr1n s1n off1 vss sky130_fd_pr__res_high_po_0p35 l=20
xi1p off1 bank1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n off1 bank1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bank bit 2, four units
xc2p1 tank_p s2p sky130_fd_pr__cap_mim_m3_1 w=9.17 l=9.17
xc2p2 tank_p s2p sky130_fd_pr__cap_mim_m3_1 w=9.17 l=9.17
xc2p3 tank_p s2p sky130_fd_pr__cap_mim_m3_1 w=9.17 l=9.17
xc2p4 tank_p s2p sky130_fd_pr__cap_mim_m3_1 w=9.17 l=9.17
xc2n1 tank_n s2n sky130_fd_pr__cap_mim_m3_1 w=9.17 l=9.17
xc2n2 tank_n s2n sky130_fd_pr__cap_mim_m3_1 w=9.17 l=9.17
xc2n3 tank_n s2n sky130_fd_pr__cap_mim_m3_1 w=9.17 l=9.17
xc2n4 tank_n s2n sky130_fd_pr__cap_mim_m3_1 w=9.17 l=9.17
xs2 s2p bank2 s2n vss sky130_fd_pr__nfet_01v8 w=144 l=0.15 ad=41.76 as=41.76 pd=288.58 ps=288.58
xr2p s2p off2 vss sky130_fd_pr__res_high_po_0p35 l=20
xr2n s2n off2 vss sky130_fd_pr__res_high_po_0p35 l=20
xi2p off2 bank2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n off2 bank2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire loads
cw_tank_p tank_p vss 15f ; 150 um around core, bank and varactors
cw_tank_n tank_n vss 15f ; 150 um
cw_tail tail vss 5f ; 50 um
cw_vtune vtune vss 10f ; 100 um along the varactor rows
cw_vgate vgate vss 5f ; 50 um
.ends

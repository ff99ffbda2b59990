* lc oscillator core
.subckt vco vdd vss tank_p tank_n vtune bank0 bank1 bank2 settle itail igate iamp

* cross-coupled pairs
xmn1 tank_p tank_n tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; lvt, sized for start-up margin in the lowest band at the slow corner
xmn2 tank_n tank_p tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmp1 tank_p tank_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=140 l=0.35 ad=40.6 as=40.6 pd=280.58 ps=280.58 ; lvt minimum length, lifts the tank common mode to about 1 V
xmp2 tank_n tank_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=140 l=0.35 ad=40.6 as=40.6 pd=280.58 ps=280.58

* settle inverted for the p-side precharge switch
xsi1 settle_b settle vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsi2 settle_b settle vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* tail diode on its own bias leg
xmtd itail itail vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 20 uA leg at the tails' 5 uA/um

* slow tail gate filter, about 30 kHz
xrt1 itail rt1 vss sky130_fd_pr__res_high_po_0p35 l=20 ; 5 x about 23 kOhm
xrt2 rt1 rt2 vss sky130_fd_pr__res_high_po_0p35 l=20
xrt3 rt2 rt3 vss sky130_fd_pr__res_high_po_0p35 l=20
xrt4 rt3 rt4 vss sky130_fd_pr__res_high_po_0p35 l=20
xrt5 rt4 biasf vss sky130_fd_pr__res_high_po_0p35 l=20
xct1 biasf vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35 ; 20 x 2.45 pF, holds the tails' start-up kick to about 3.5 mV
xct2 biasf vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xct3 biasf vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xct4 biasf vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xct5 biasf vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xct6 biasf vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xct7 biasf vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xct8 biasf vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xct9 biasf vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xct10 biasf vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xct11 biasf vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xct12 biasf vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xct13 biasf vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xct14 biasf vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xct15 biasf vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xct16 biasf vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xct17 biasf vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xct18 biasf vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xct19 biasf vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xct20 biasf vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xst itail settle biasf vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; shorts the filter until the search starts

* tail source
xmt1 tail biasf vss vss sky130_fd_pr__nfet_01v8 w=170 l=1 ad=49.3 as=49.3 pd=340.58 ps=340.58 ; 5 x 0.85 mA at the diode's 5 uA/um, for the swing that the divide-by-2 needs in the lowest band at slow
xmt2 tail biasf vss vss sky130_fd_pr__nfet_01v8 w=170 l=1 ad=49.3 as=49.3 pd=340.58 ps=340.58
xmt3 tail biasf vss vss sky130_fd_pr__nfet_01v8 w=170 l=1 ad=49.3 as=49.3 pd=340.58 ps=340.58
xmt4 tail biasf vss vss sky130_fd_pr__nfet_01v8 w=170 l=1 ad=49.3 as=49.3 pd=340.58 ps=340.58
xmt5 tail biasf vss vss sky130_fd_pr__nfet_01v8 w=170 l=1 ad=49.3 as=49.3 pd=340.58 ps=340.58

* gate reference, one VBE above a flat I x R drop
xrg igate vbe vss sky130_fd_pr__res_high_po_0p35 l=20 ; 0.4 V at 20 uA, flat over temperature like the leg's own I x R
xqg vss vss vbe sky130_fd_pr__pnp_05v5_W3p40L3p40 ; falls about 1.7 mV/K against the tank's own fall in frequency
xrb vbe vss vss sky130_fd_pr__res_high_po_0p35 l=200 ; takes about 4 uA of the leg, part of the reference's temperature slope

* gate reference filter, below 10 kHz
xrf1 igate rf1 vss sky130_fd_pr__res_high_po_0p35 l=250 ; 4 x about 280 kOhm
xrf2 rf1 rf2 vss sky130_fd_pr__res_high_po_0p35 l=250
xrf3 rf2 rf3 vss sky130_fd_pr__res_high_po_0p35 l=250
xrf4 rf3 vref vss sky130_fd_pr__res_high_po_0p35 l=250
xcf1 vref vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35 ; 8 x 2.45 pF
xcf2 vref vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcf3 vref vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcf4 vref vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcf5 vref vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcf6 vref vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcf7 vref vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcf8 vref vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xsfn igate settle vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; both polarities, because an nfet alone barely conducts at 1.24 V
xsfp igate settle_b vref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* unity-gain gate amplifier, nmos input
xad iamp iamp vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xat amp_s iamp vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 160 uA, so vgate recovers from a gate kick well before 200 ns
xa1 amp_d vref amp_s vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xa2 vgate vgate amp_s vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xa3 amp_d amp_d vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xa4 vgate amp_d vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrh vgate igate vss sky130_fd_pr__res_high_po_0p35 l=50 ; about 56 kOhm, gives vgate a DC path while the amplifier is off in source stepping
xcg1 vgate vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35 ; 8 x 2.45 pF, stiff against the gates' charge from a vtune step
xcg2 vgate vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcg3 vgate vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcg4 vgate vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcg5 vgate vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcg6 vgate vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcg7 vgate vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcg8 vgate vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* fixed tank capacitance
xcf tank_p tank_n sky130_fd_pr__cap_mim_m3_1 w=20.45 l=20.45 ; places the top band with the drawn divide-by-2 on the tank (17 fF of its input and wiring)

* varactors, gate coupled to the tank and well on vtune
xccp tank_p gp sky130_fd_pr__cap_mim_m3_1 w=36 l=36 ; 2.6 pF, 2.5 times the varactors' largest capacitance, so the coupling keeps most of their tuning range
xccn tank_n gn sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xrgp gp vgate vss sky130_fd_pr__res_high_po_0p35 l=1 ; about 1.7 kOhm with its end, so the gate network's corner lies above 20 MHz
xrgn gn vgate vss sky130_fd_pr__res_high_po_0p35 l=1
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
cw_itail itail vss 10f ; 100 um from the bias core
cw_igate igate vss 10f ; 100 um
cw_iamp iamp vss 10f ; 100 um
cw_settle settle vss 5f ; 50 um
.ends

* reference current
.subckt bias vdd vss bias itail igate iamp

* start the core from the zero state
xs1a start vss s1a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; four in series, well under 1 uA pull-up
xs1b s1a vss s1b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; a single l=20 device has no valid model at ss
xs1c s1b vss s1c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1d s1c vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2 start nb vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; twice the core current once running
xs3 pb start vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* generate a PTAT current in weak inversion
xm1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2a pb nb ns vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2b pb nb ns vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2c pb nb ns vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2d pb nb ns vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2e pb nb ns vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2f pb nb ns vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2g pb nb ns vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2h pb nb ns vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm3 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 uA unit
xm4 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr1a ns r1a vss sky130_fd_pr__res_high_po_0p69 l=20 ; 4 x 9.9 kOhm, 1.7 uA core at tt
xr1b r1a r1b vss sky130_fd_pr__res_high_po_0p69 l=20
xr1c r1b r1c vss sky130_fd_pr__res_high_po_0p69 l=20
xr1d r1c vss vss sky130_fd_pr__res_high_po_0p69 l=20

* bias the pnp
xp1 ve pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xq1 vss vss ve sky130_fd_pr__pnp_05v5_W3p40L3p40

* copy VBE onto r2
xo5 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xo1 fold vr tail tail sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo2 og ve tail tail sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo3 fold fold vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo4 og fold vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcc og vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; dominant pole, keeps the vr node pole outside the loop crossover

* force VBE across r2
xc1 vr og vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=2 ad=6.38 as=6.38 pd=44.58 ps=44.58 ; matches xco
xr2a vr r2a vss sky130_fd_pr__res_high_po_0p69 l=20 ; 6 x 9.9 kOhm, 12 uA at tt
xr2b r2a r2b vss sky130_fd_pr__res_high_po_0p69 l=20
xr2c r2b r2c vss sky130_fd_pr__res_high_po_0p69 l=20
xr2d r2c r2d vss sky130_fd_pr__res_high_po_0p69 l=20
xr2e r2d r2e vss sky130_fd_pr__res_high_po_0p69 l=20
xr2f r2e vss vss sky130_fd_pr__res_high_po_0p69 l=20

* sum both currents in the output diode
xpo bias pb vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=2 ad=6.38 as=6.38 pd=44.58 ps=44.58 ; PTAT share, sized for a flat Iref x R from -40 to 105 C
xco bias og vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=2 ad=6.38 as=6.38 pd=44.58 ps=44.58
xno bias bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 20 uA, 5 uA per um for every consumer

* own legs for the oscillator's tail, gate reference and gate amplifier
xpt itail pb vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=2 ad=6.38 as=6.38 pd=44.58 ps=44.58 ; 20 uA, the same sum as the shared line
xct itail og vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=2 ad=6.38 as=6.38 pd=44.58 ps=44.58
xpg igate pb vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=2 ad=6.38 as=6.38 pd=44.58 ps=44.58
xcg igate og vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=2 ad=6.38 as=6.38 pd=44.58 ps=44.58
xpa iamp pb vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=2 ad=6.38 as=6.38 pd=44.58 ps=44.58
xca iamp og vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=2 ad=6.38 as=6.38 pd=44.58 ps=44.58

* estimate wire loads
cw_bias bias vss 20f ; 200 um to the consumers' mirrors
cw_pb pb vss 5f ; 50 um
.ends

* second-order loop filter
.subckt loop_filter vtune vss

* series resistor
xr1 vtune rmid vss sky130_fd_pr__res_high_po_0p69 l=5.24 ; 2 x 3.0 kOhm, same width as the bias resistors so Icp x R tracks
xr2 rmid zero vss sky130_fd_pr__res_high_po_0p69 l=5.24

* integrating capacitor
xc1_00 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5 ; 43 x 1.85 pF
xc1_01 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc1_02 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc1_03 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc1_04 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc1_05 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc1_06 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc1_07 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc1_08 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc1_09 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc1_10 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc1_11 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc1_12 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc1_13 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc1_14 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc1_15 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc1_16 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc1_17 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc1_18 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc1_19 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc1_20 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc1_21 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc1_22 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc1_23 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc1_24 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc1_25 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc1_26 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc1_27 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc1_28 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc1_29 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc1_30 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc1_31 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc1_32 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc1_33 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc1_34 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc1_35 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc1_36 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc1_37 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc1_38 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc1_39 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc1_40 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc1_41 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5
xc1_42 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.5

* shunt capacitor
xc2_0 vtune vss sky130_fd_pr__cap_mim_m3_1 w=24.4 l=24.65 ; 4 x 1.22 pF, with about 1.36 pF on the vtune node itself at tt (oscillator varactors 1.29 pF, pump 0.07 pF)
xc2_1 vtune vss sky130_fd_pr__cap_mim_m3_1 w=24.4 l=24.65
xc2_2 vtune vss sky130_fd_pr__cap_mim_m3_1 w=24.4 l=24.65
xc2_3 vtune vss sky130_fd_pr__cap_mim_m3_1 w=24.4 l=24.65

* estimate wire loads
cw_zero zero vss 30f ; 300 um across the capacitor array
.ends

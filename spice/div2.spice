* cml divide-by-2
.subckt div2 vdd vss in_p in_n i_p i_n q_p q_n bias

* bias filter
xrbf bias biasf vss sky130_fd_pr__res_high_po_0p35 l=20 ; 20 kOhm
xcbf biasf vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; with the tail gates, keeps clock kicks off the shared bias line

* master latch, transparent while in_p is high
xmcm1 trkm in_p tailm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; lvt because the tank common mode is only about 1 V
xmcm2 hldm in_n tailm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmdm1 i_n q_n trkm vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; lvt for gain at the slave output common mode
xmdm2 i_p q_p trkm vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmhm1 i_n i_p hldm vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmhm2 i_p i_n hldm vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrm1 vdd i_p vss sky130_fd_pr__res_high_po_5p73 l=3.2 ; 0.64 to 0.85 V swing at the crossings, enough latch gain to leave the balanced state in the lowest band at slow
xrm2 vdd i_n vss sky130_fd_pr__res_high_po_5p73 l=3.2
xmtm tailm biasf vss vss sky130_fd_pr__nfet_01v8 w=370 l=1 ad=107.3 as=107.3 pd=740.58 ps=740.58 ; 370 um at the mirror's 5 uA/um, about 2.1 mA measured at 1.71 V

* slave latch, transparent while in_n is high
xmcs1 trks in_n tails vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmcs2 hlds in_p tails vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmds1 q_n i_p trks vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmds2 q_p i_n trks vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmhs1 q_n q_p hlds vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmhs2 q_p q_n hlds vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrs1 vdd q_p vss sky130_fd_pr__res_high_po_5p73 l=3.2
xrs2 vdd q_n vss sky130_fd_pr__res_high_po_5p73 l=3.2
xmts tails biasf vss vss sky130_fd_pr__nfet_01v8 w=370 l=1 ad=107.3 as=107.3 pd=740.58 ps=740.58

.ends

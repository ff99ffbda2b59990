* pump bench bias and control levels

* supply the bias and the logic apart from the pumps
vbias vdd_bias 0 {vdd}
vlogic vdd_logic 0 {vdd}

* bias the pumps, with the oscillator's legs into diodes of their own
xbias vdd_bias 0 bias itail igate iamp bias
xmtail itail itail 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmgate igate igate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmamp iamp iamp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopy copy_d bias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcopy vdd_bias copy_d {vdd/2}

* drive the control levels through kit buffers
.subckt level_in vdd in out
xbuf in 0 0 vdd vdd out sky130_fd_sc_hd__buf_2
.ends
.subckt level_inb vdd in out
xinv in 0 0 vdd vdd out sky130_fd_sc_hd__inv_2
.ends
vlow low_src 0 0
xllow vdd_logic low_src low level_in
xlhigh vdd_logic low_src high level_inb

* decode the icp and balance codes into bit levels, so that a dc sweep can step them
vicp icp_code 0 3
vbal bal_code 0 32
bicp0 icp0_src 0 v = {vdd} * (floor(v(icp_code) + 0.5) - 2 * floor(floor(v(icp_code) + 0.5) / 2))
bicp1 icp1_src 0 v = {vdd} * (floor(floor(v(icp_code) + 0.5) / 2) - 2 * floor(floor(v(icp_code) + 0.5) / 4))
bicp2 icp2_src 0 v = {vdd} * (floor(floor(v(icp_code) + 0.5) / 4) - 2 * floor(floor(v(icp_code) + 0.5) / 8))
bbal0 bal0_src 0 v = {vdd} * (floor(v(bal_code) + 0.5) - 2 * floor(floor(v(bal_code) + 0.5) / 2))
bbal1 bal1_src 0 v = {vdd} * (floor(floor(v(bal_code) + 0.5) / 2) - 2 * floor(floor(v(bal_code) + 0.5) / 4))
bbal2 bal2_src 0 v = {vdd} * (floor(floor(v(bal_code) + 0.5) / 4) - 2 * floor(floor(v(bal_code) + 0.5) / 8))
bbal3 bal3_src 0 v = {vdd} * (floor(floor(v(bal_code) + 0.5) / 8) - 2 * floor(floor(v(bal_code) + 0.5) / 16))
bbal4 bal4_src 0 v = {vdd} * (floor(floor(v(bal_code) + 0.5) / 16) - 2 * floor(floor(v(bal_code) + 0.5) / 32))
bbal5 bal5_src 0 v = {vdd} * (floor(floor(v(bal_code) + 0.5) / 32) - 2 * floor(floor(v(bal_code) + 0.5) / 64))
xlicp0 vdd_logic icp0_src icp0 level_in
xlicp1 vdd_logic icp1_src icp1 level_in
xlicp2 vdd_logic icp2_src icp2 level_in
xlbal0 vdd_logic bal0_src bal0 level_in
xlbal1 vdd_logic bal1_src bal1 level_in
xlbal2 vdd_logic bal2_src bal2 level_in
xlbal3 vdd_logic bal3_src bal3 level_in
xlbal4 vdd_logic bal4_src bal4 level_in
xlbal5 vdd_logic bal5_src bal5 level_in

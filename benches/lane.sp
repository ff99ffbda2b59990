* lane clock driver at 1.575 GHz
.include ../spice/lane_driver.spice
.options method=trap
.param period=634.92p mmd_period=571.43p edge=50p
.csparam tp={period}

* split the supplies so the lane power reads alone
vsrc vdd_src 0 {vdd}
vlane vdd_lane 0 {vdd}
vload vdd_load 0 {vdd}

* feed each bias diode its reference
* Keep the sources off the lane's bias line, because their wide tails pump it by 70 mV.
iref vdd_src bias 20u
xmbias bias bias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
iref_src vdd_src bias_src 20u
xmbias_src bias_src bias_src 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
iref_mmd vdd_src bias_mmd 20u
xmbias_mmd bias_mmd bias_mmd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* make quadrature clocks with kit clock buffers
vck0 ck0_src 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vck90 ck90_src 0 pulse(0 {vdd} {period/4} {edge} {edge} {period/2-edge} {period})
vck180 ck180_src 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
vck270 ck270_src 0 pulse(0 {vdd} {3*period/4} {edge} {edge} {period/2-edge} {period})
xbck0 ck0_src 0 0 vdd_src vdd_src ck0 sky130_fd_sc_hd__clkbuf_4
xbck90 ck90_src 0 0 vdd_src vdd_src ck90 sky130_fd_sc_hd__clkbuf_4
xbck180 ck180_src 0 0 vdd_src vdd_src ck180 sky130_fd_sc_hd__clkbuf_4
xbck270 ck270_src 0 0 vdd_src vdd_src ck270 sky130_fd_sc_hd__clkbuf_4

* stand in for the divider with its load resistors
.subckt cml_source vdd vss in_p in_n out_p out_n bias
xm1 out_n in_p tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2 out_p in_n tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmtail tail bias vss vss sky130_fd_pr__nfet_01v8 w=370 l=1 nf=1 ad=107.3 as=107.3 pd=740.58 ps=740.58 ; 1.85 mA, the divider's own tail
xr1 vdd out_p vss sky130_fd_pr__res_high_po_5p73 l=3.2 ; the divider's load, about 0.75 V swing
xr2 vdd out_n vss sky130_fd_pr__res_high_po_5p73 l=3.2
.ends
xsrci vdd_src 0 ck0 ck180 i_p i_n bias_src cml_source
xsrcq vdd_src 0 ck90 ck270 q_p q_n bias_src cml_source

* load the lines like the other lanes and the route
c_inputs_i_p i_p 0 25f ; seven more converter inputs
c_inputs_i_n i_n 0 25f
c_inputs_q_p q_p 0 25f
c_inputs_q_n q_n 0 25f
cw_i_p i_p 0 20f ; 200 um from the divider
cw_i_n i_n 0 20f ; 200 um
cw_q_p q_p 0 20f ; 200 um
cw_q_n q_n 0 20f ; 200 um

* drive the lane under test
xlane vdd_lane 0 i_p i_n q_p q_n ph0 ph90 ph180 ph270 bias lane_driver

* load each phase with a sampler
vdata_p data_p 0 {vdd/2+0.01}
vdata_n data_n 0 {vdd/2-0.01}
xsmp0 vdd_load 0 ph0 data_p data_n out0_p out0_n sampler
xsmp90 vdd_load 0 ph90 data_p data_n out90_p out90_n sampler
xsmp180 vdd_load 0 ph180 data_p data_n out180_p out180_n sampler
xsmp270 vdd_load 0 ph270 data_p data_n out270_p out270_n sampler

* run the MMD converter at 1.75 GHz into a divider cell
vmck0 mck0_src 0 pulse(0 {vdd} 0 {edge} {edge} {mmd_period/2-edge} {mmd_period})
vmck180 mck180_src 0 pulse(0 {vdd} {mmd_period/2} {edge} {edge} {mmd_period/2-edge} {mmd_period})
xbmck0 mck0_src 0 0 vdd_src vdd_src mck0 sky130_fd_sc_hd__clkbuf_4
xbmck180 mck180_src 0 0 vdd_src vdd_src mck180 sky130_fd_sc_hd__clkbuf_4
xsrcm vdd_src 0 mck0 mck180 m_p m_n bias_mmd cml_source
c_inputs_m_p m_p 0 28f ; eight lane converter inputs
c_inputs_m_n m_n 0 28f
cw_m_p m_p 0 20f ; 200 um
cw_m_n m_n 0 20f ; 200 um
xconvm vdd_load 0 m_p m_n ck_mmd bias cml2cmos
cw_ck_mmd ck_mmd 0 3f ; 30 um
xcell vdd_load 0 ck_mmd cell_out 0 cell_modout 0 tspc23

.control
set num_threads=1
echo "lane: transient, 12 ns at 1 ps"
tran 1p 12n 0 1p
let half = v(vdd_lane)[0] / 2
let low = v(vdd_lane)[0] / 10
let high = v(vdd_lane)[0] * 9 / 10
let ncycles = 8

* form the differential input of each phase
let in0 = v(i_p) - v(i_n)
let in90 = v(q_p) - v(q_n)
let in180 = -in0
let in270 = -in90

* average delay and duty over eight cycles after 4 ns
foreach ph 0 90 180 270
  echo "lane: measuring ph$ph"
  meas tran tin1 when in{$ph}=0 rise=1 td=4n
  meas tran tout1 when v(ph{$ph})=$&half rise=1 td=$&tin1
  let delay_sum = 0
  let high_sum = 0
  foreach k 1 2 3 4 5 6 7 8
    meas tran tin when in{$ph}=0 rise=$k td=4n
    meas tran trise when v(ph{$ph})=$&half rise=$k td=$&tin1
    meas tran tfall when v(ph{$ph})=$&half fall=$k td=$&tout1
    let delay_sum = delay_sum + trise - tin
    let high_sum = high_sum + tfall - trise
  end
  meas tran tout9 when v(ph{$ph})=$&half rise=9 td=$&tin1
  meas tran t10 when v(ph{$ph})=$&low rise=1 td=$&tin1
  meas tran t90 when v(ph{$ph})=$&high rise=1 td=$&t10
  let ph{$ph}_delay_ps = delay_sum / ncycles * 1e12
  let ph{$ph}_duty_pct = high_sum / (tout9 - tout1) * 100
  let ph{$ph}_rise_ps = (t90 - t10) * 1e12
  let start{$ph} = tout1
  let span{$ph} = tout9 - tout1
  print ph{$ph}_delay_ps ph{$ph}_duty_pct ph{$ph}_rise_ps
end

* check that the outputs run at the input rate
let ph0_period_ps = span0 / ncycles * 1e12
print ph0_period_ps

* measure spacing after ph0 in degrees off nominal
foreach ph 90 180 270
  let offset = start{$ph} - start0
  if offset < 0
    let offset = offset + tp
  end
  let ph{$ph}_spacing_err_deg = offset / tp * 360 - {$ph}
  print ph{$ph}_spacing_err_deg
end

* average the lane power over eight cycles
let tstop = start0 + span0
meas tran ilane avg i(vlane) from=$&start0 to=$&tstop
let lane_mw = -ilane * v(vdd_lane)[0] * 1e3
print lane_mw

* average the MMD converter duty the same way
echo "lane: measuring the MMD converter"
meas tran tm1 when v(ck_mmd)=$&half rise=1 td=4n
let high_sum = 0
foreach k 1 2 3 4 5 6 7 8
  meas tran trise when v(ck_mmd)=$&half rise=$k td=4n
  meas tran tfall when v(ck_mmd)=$&half fall=$k td=$&tm1
  let high_sum = high_sum + tfall - trise
end
meas tran tm9 when v(ck_mmd)=$&half rise=9 td=4n
let mmd_conv_duty_pct = high_sum / (tm9 - tm1) * 100
let mmd_conv_period_ps = (tm9 - tm1) / ncycles * 1e12
print mmd_conv_duty_pct mmd_conv_period_ps
.endc

.end

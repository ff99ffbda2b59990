* lane clock driver at 1.575 GHz
.include ../spice/lane_driver.spice
.include ../benches/sampler_clock.spice
.options method=trap
.param period=634.92p
.csparam tp={period}

* split the supplies so the lane and divider power read alone
vdd vdd 0 {vdd}
vlane vdd_lane 0 {vdd}
vload vdd_load 0 {vdd}
vdiv vdd_div 0 {vdd}

* bias the blocks from the bias block, its oscillator legs into diodes of their own
xbias vdd 0 bias itail igate iamp bias
xmtail itail itail 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmgate igate igate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmamp iamp iamp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Drive the divide-by-2 with a 3.15 GHz sine through half the tank's parallel resistance a side
* (Q 10, 1.5 nH). The tilt starts the latches off their balanced point.
vtank_p tank_src_p 0 sin(0.95 0.5 {2/period} 0 0 0)
vtank_n tank_src_n 0 sin(0.95 0.5 {2/period} 0 0 180)
rtank_p tank_src_p tank_p 150
rtank_n tank_src_n tank_n 150
xdiv2 vdd_div 0 tank_p tank_n i_p i_n q_p q_n bias div2
.ic v(i_p)=1.7 v(i_n)=1.5

* load I and Q as the top does
xlane0 vdd_lane 0 i_p i_n q_p q_n ph0 ph90 ph180 ph270 bias lane_driver
xlane1 vdd 0 i_p i_n q_p q_n l1_ph0 l1_ph90 l1_ph180 l1_ph270 bias lane_driver
xlane2 vdd 0 i_p i_n q_p q_n l2_ph0 l2_ph90 l2_ph180 l2_ph270 bias lane_driver
xlane3 vdd 0 i_p i_n q_p q_n l3_ph0 l3_ph90 l3_ph180 l3_ph270 bias lane_driver
xconv_mmd vdd 0 i_p i_n ck_mmd bias cml2cmos
xconv_dummy vdd 0 q_p q_n dummy_out bias cml2cmos
cw_i_p i_p 0 20f ; 200 um bus along four lanes
cw_i_n i_n 0 20f
cw_q_p q_p 0 20f
cw_q_n q_n 0 20f
cw_ck_mmd ck_mmd 0 3f ; 30 um
cw_dummy dummy_out 0 2f ; stub matching the converter to the divider
xcell vdd 0 ck_mmd cell_out 0 cell_modout 0 tspc23

* load the lane under test with samplers, the other lanes with their clocked devices
vdata_p data_p 0 {vdd/2+0.01}
vdata_n data_n 0 {vdd/2-0.01}
xsmp0 vdd_load 0 ph0 data_p data_n out0_p out0_n sampler
xsmp90 vdd_load 0 ph90 data_p data_n out90_p out90_n sampler
xsmp180 vdd_load 0 ph180 data_p data_n out180_p out180_n sampler
xsmp270 vdd_load 0 ph270 data_p data_n out270_p out270_n sampler
xs1_0 vdd_load 0 l1_ph0 data_p data_n sampler_clock
xs1_90 vdd_load 0 l1_ph90 data_p data_n sampler_clock
xs1_180 vdd_load 0 l1_ph180 data_p data_n sampler_clock
xs1_270 vdd_load 0 l1_ph270 data_p data_n sampler_clock
xs2_0 vdd_load 0 l2_ph0 data_p data_n sampler_clock
xs2_90 vdd_load 0 l2_ph90 data_p data_n sampler_clock
xs2_180 vdd_load 0 l2_ph180 data_p data_n sampler_clock
xs2_270 vdd_load 0 l2_ph270 data_p data_n sampler_clock
xs3_0 vdd_load 0 l3_ph0 data_p data_n sampler_clock
xs3_90 vdd_load 0 l3_ph90 data_p data_n sampler_clock
xs3_180 vdd_load 0 l3_ph180 data_p data_n sampler_clock
xs3_270 vdd_load 0 l3_ph270 data_p data_n sampler_clock

.control
set num_threads=1
echo "lane: transient, 10 ns at 100 steps a tank cycle"
tran 3.2p 10n 0 3.2p
let half = v(vdd_lane)[0] / 2
let low = v(vdd_lane)[0] / 10
let high = v(vdd_lane)[0] * 9 / 10
let ncycles = 8
set failures = 0

* form the differential input of each phase
let in0 = v(i_p) - v(i_n)
let in90 = v(q_p) - v(q_n)
let in180 = -in0
let in270 = -in90

* average delay and duty over eight cycles after 4 ns
foreach ph 0 90 180 270
  echo "lane: measuring ph$ph"
  let tin1 = -1
  let tout1 = -1
  let tout9 = -1
  let t10 = -1
  let t90 = -1
  meas tran tin1 when in{$ph}=0 rise=1 td=4n
  meas tran tout1 when v(ph{$ph})=$&half rise=1 td=$&tin1
  let delay_sum = 0
  let high_sum = 0
  foreach k 1 2 3 4 5 6 7 8
    let tin = -1
    let trise = -1
    let tfall = -1
    meas tran tin when in{$ph}=0 rise=$k td=4n
    meas tran trise when v(ph{$ph})=$&half rise=$k td=$&tin1
    meas tran tfall when v(ph{$ph})=$&half fall=$k td=$&tout1
    if tin lt 0 or trise lt 0 or tfall lt 0
      echo "error: ph$ph edges of cycle $k not found"
      let count = $failures + 1
      set failures = $&count
    end
    let delay_sum = delay_sum + trise - tin
    let high_sum = high_sum + tfall - trise
  end
  meas tran tout9 when v(ph{$ph})=$&half rise=9 td=$&tin1
  meas tran t10 when v(ph{$ph})=$&low rise=1 td=$&tin1
  meas tran t90 when v(ph{$ph})=$&high rise=1 td=$&t10
  if tin1 lt 0 or tout1 lt 0 or tout9 lt 0 or t10 lt 0 or t90 lt 0
    echo "error: ph$ph edges not found"
    let count = $failures + 1
    set failures = $&count
  end
  let ph{$ph}_delay_ps = delay_sum / ncycles * 1e12
  let ph{$ph}_duty_pct = high_sum / (tout9 - tout1) * 100
  let ph{$ph}_rise_ps = (t90 - t10) * 1e12
  let start{$ph} = tout1
  let span{$ph} = tout9 - tout1
end

* check that the outputs run at the input rate
let ph0_period_ps = span0 / ncycles * 1e12
if abs(ph0_period_ps - tp * 1e12) gt 1
  echo "error: ph0 runs at $&ph0_period_ps ps, not the divided tank period"
  let count = $failures + 1
  set failures = $&count
end

* measure spacing after ph0 in degrees off nominal
foreach ph 90 180 270
  let offset = start{$ph} - start0
  if offset < 0
    let offset = offset + tp
  end
  let ph{$ph}_spacing_err_deg = offset / tp * 360 - {$ph}
end

* average the lane power over eight cycles
let ilane = 1
let tstop = start0 + span0
meas tran ilane avg i(vlane) from=$&start0 to=$&tstop
if ilane ge 0
  echo "error: the lane draws no current"
  let count = $failures + 1
  set failures = $&count
end
let lane_mw = -ilane * v(vdd_lane)[0] * 1e3

* read the divider's swing on i_p and its power over the same cycles
let i_high = -1
let i_low = -1
let idiv = 1
meas tran i_high max v(i_p) from=$&start0 to=$&tstop
meas tran i_low min v(i_p) from=$&start0 to=$&tstop
meas tran idiv avg i(vdiv) from=$&start0 to=$&tstop
if i_high lt 0 or i_low lt 0 or idiv ge 0
  echo "error: the divider's levels or current not read"
  let count = $failures + 1
  set failures = $&count
end
let div2_swing_v = i_high - i_low
let div2_mw = -idiv * v(vdd_div)[0] * 1e3

if $failures gt 0
  echo "error: $failures checks failed, no figures printed"
  quit 1
end
print ph0_delay_ps ph0_duty_pct ph0_rise_ps ph90_delay_ps ph90_duty_pct ph90_rise_ps
print ph180_delay_ps ph180_duty_pct ph180_rise_ps ph270_delay_ps ph270_duty_pct ph270_rise_ps
print ph0_period_ps ph90_spacing_err_deg ph180_spacing_err_deg ph270_spacing_err_deg
print lane_mw div2_swing_v div2_mw

* Rerun with the tank at 3.5 GHz for the MMD converter, since its first cell must toggle at 1.75 GHz.
destroy all
alterparam period = 571.43p
reset
echo "lane: transient at 1.75 GHz for the MMD converter"
tran 3.2p 10n 0 3.2p
let half = v(vdd)[0] / 2
let ncycles = 8
let tm1 = -1
let tm9 = -1
meas tran tm1 when v(ck_mmd)=$&half rise=1 td=4n
let high_sum = 0
foreach k 1 2 3 4 5 6 7 8
  let trise = -1
  let tfall = -1
  meas tran trise when v(ck_mmd)=$&half rise=$k td=4n
  meas tran tfall when v(ck_mmd)=$&half fall=$k td=$&tm1
  if trise lt 0 or tfall lt 0
    echo "error: MMD converter edges of cycle $k not found"
    let count = $failures + 1
    set failures = $&count
  end
  let high_sum = high_sum + tfall - trise
end
meas tran tm9 when v(ck_mmd)=$&half rise=9 td=4n
if tm1 lt 0 or tm9 lt 0
  echo "error: MMD converter edges not found"
  let count = $failures + 1
  set failures = $&count
end
let mmd_conv_duty_pct = high_sum / (tm9 - tm1) * 100
let mmd_conv_period_ps = (tm9 - tm1) / ncycles * 1e12
if $failures gt 0
  echo "error: $failures checks failed at 1.75 GHz"
  quit 1
end
print mmd_conv_duty_pct mmd_conv_period_ps
.endc

.end

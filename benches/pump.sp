* charge pump, bias and loop filter
.options method=trap

* supplies, split to read each block's own power
vbias vdd_bias 0 {vdd}
vpump vdd_pump 0 {vdd}
vforce vdd_force 0 {vdd}
vlogic vdd_logic 0 {vdd}
vpulse vdd_pulse 0 {vdd}

* reference and its copy at the consumers' density
xbias vdd_bias 0 bias bias
xcopy copy_d bias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcopy vdd_bias copy_d {vdd/2}

* control levels through kit buffers
.subckt level_in vdd in out
xbuf in 0 0 vdd vdd out sky130_fd_sc_hd__buf_2
.ends
.subckt level_inb vdd in out
xinv in 0 0 vdd vdd out sky130_fd_sc_hd__inv_2
.ends
vup up_src 0 0
vdn dn_src 0 0
vicp0 icp0_src 0 {vdd}
vicp1 icp1_src 0 {vdd}
vicp2 icp2_src 0 0
vbal0 bal0_src 0 {vdd}
vbal1 bal1_src 0 {vdd}
vbal2 bal2_src 0 0
vbal3 bal3_src 0 {vdd}
vf0 f0_src 0 pwl(0 0 0.5u 0 0.5001u {vdd} 2.5u {vdd} 2.5001u 0 4.5u 0 4.5001u {vdd})
vf1 f1_src 0 pwl(0 0 2.5u 0 2.5001u {vdd})
xlup vdd_logic up_src up level_in
xlupb vdd_logic up_src upb level_inb
xldn vdd_logic dn_src dn level_in
xldnb vdd_logic dn_src dnb level_inb
xlicp0 vdd_logic icp0_src icp0 level_in
xlicp1 vdd_logic icp1_src icp1 level_in
xlicp2 vdd_logic icp2_src icp2 level_in
xlbal0 vdd_logic bal0_src bal0 level_in
xlbal1 vdd_logic bal1_src bal1 level_in
xlbal2 vdd_logic bal2_src bal2 level_in
xlbal3 vdd_logic bal3_src bal3 level_in
xlf0 vdd_logic f0_src f0 level_in
xlf1 vdd_logic f1_src f1 level_in
vlow low_src 0 0
xllow vdd_logic low_src low level_in
xlhigh vdd_logic low_src high level_inb

* pump with vtune held, for its currents, capacitance and power
vtm vtune_m 0 dc {vdd/2} ac 1
xpump vdd_pump 0 up upb dn dnb vtune_m icp0 icp1 icp2 bal0 bal1 bal2 bal3 low low bias cp

* pump switched by pulses, vtune held
.param pulse_on = 1
vupp upp_src 0 pulse(0 {vdd*pulse_on} 1n 50p 50p 1.2n 10n)
vupbp upbp_src 0 pulse({vdd} {vdd-vdd*pulse_on} 1n 50p 50p 1.2n 10n)
vdnp dnp_src 0 pulse(0 {vdd*pulse_on} 2n 50p 50p 0.2n 10n)
vdnbp dnbp_src 0 pulse({vdd} {vdd-vdd*pulse_on} 2n 50p 50p 0.2n 10n)
xlupp vdd_logic upp_src upp level_in
xlupbp vdd_logic upbp_src upbp level_in
xldnp vdd_logic dnp_src dnp level_in
xldnbp vdd_logic dnbp_src dnbp level_in
vtp vtune_p 0 {vdd/2}
xpulse vdd_pulse 0 upp upbp dnp dnbp vtune_p icp0 icp1 icp2 bal0 bal1 bal2 bal3 low low bias cp

* pump on its filter, for the forced voltages
xforce vdd_force 0 low high low high vtune_f icp0 icp1 icp2 bal0 bal1 bal2 bal3 f0 f1 bias cp
xfilter_f vtune_f 0 loop_filter

* filter resistor read at a frequency where C1 is a short
vrm vtune_r 0 dc {vdd/2} ac 1
xfilter_r vtune_r 0 loop_filter

.control
set num_threads=1
set failures = 0

* Clear the plots before every analysis, so that a failed one cannot leave stale vectors behind.

* read the reference and the power at rest
destroy all
op
let iref_ua = i(vcopy) * 1e6
let bias_mw = -i(vbias) * v(vdd_bias) * 1e3
let pump_mw = -i(vpump) * v(vdd_pump) * 1e3
echo "iref_ua = $&iref_ua"
echo "bias_mw = $&bias_mw"
echo "pump_mw = $&pump_mw"
set vddv = "$&v(vdd_bias)"

* sweep vtune with up alone, then down alone
set mismatch = 0
let vhigh = $vddv - 0.4
let vmid = $vddv / 2
set vhigh = "$&vhigh"
set vmid = "$&vmid"
foreach vset 0.4 $vmid $vhigh
  alter vtm dc = $vset
  alter vup dc = $vddv
  alter vdn dc = 0
  destroy all
  op
  let up_now = i(vtm) * 1e6
  set up_now = "$&up_now"
  alter vup dc = 0
  alter vdn dc = $vddv
  destroy all
  op
  let dn_now = -i(vtm) * 1e6
  let pct = 200 * abs($up_now - dn_now) / ($up_now + dn_now)
  echo "vtune_v = $vset"
  echo "icp_up_ua = $up_now"
  echo "icp_dn_ua = $&dn_now"
  if pct > $mismatch
    set mismatch = "$&pct"
  end
  if $vset = $vmid
    set up_mid = $up_now
    set dn_mid = "$&dn_now"
  end
end
echo "mismatch_pct = $mismatch"
alter vdn dc = 0

* step the icp code at vdd/2
alter vtm dc = $vmid
alter vicp0 dc = 0
alter vicp1 dc = 0
alter vup dc = $vddv
destroy all
op
let icp_code0_ua = i(vtm) * 1e6
echo "icp_code0_ua = $&icp_code0_ua"
alter vicp0 dc = $vddv
alter vicp1 dc = $vddv
alter vicp2 dc = $vddv
destroy all
op
let icp_code7_ua = i(vtm) * 1e6
echo "icp_code7_ua = $&icp_code7_ua"

* hold the top code's currents to the window ends
set up7_mid = "$&icp_code7_ua"
alter vup dc = 0
alter vdn dc = $vddv
destroy all
op
let dn7_mid = -i(vtm) * 1e6
set dn7_mid = "$&dn7_mid"
set code7_change = 0
foreach vset 0.4 $vhigh
  alter vtm dc = $vset
  alter vup dc = $vddv
  alter vdn dc = 0
  destroy all
  op
  let change = 100 * abs(i(vtm) * 1e6 / $up7_mid - 1)
  if change > $code7_change
    set code7_change = "$&change"
  end
  alter vup dc = 0
  alter vdn dc = $vddv
  destroy all
  op
  let change = 100 * abs(-i(vtm) * 1e6 / $dn7_mid - 1)
  if change > $code7_change
    set code7_change = "$&change"
  end
end
echo "icp_code7_window_pct = $code7_change"
alter vtm dc = $vmid
alter vdn dc = 0
alter vup dc = $vddv
alter vicp2 dc = 0

* step the balance code from 0 to 15
alter vbal0 dc = 0
alter vbal1 dc = 0
alter vbal3 dc = 0
destroy all
op
let up_bal = i(vtm) * 1e6
set up_bal0 = "$&up_bal"
alter vbal0 dc = $vddv
alter vbal1 dc = $vddv
alter vbal2 dc = $vddv
alter vbal3 dc = $vddv
destroy all
op
let bal_step_pct = 100 * (i(vtm) * 1e6 - $up_bal0) / (15 * $up_mid)
echo "bal_step_pct = $&bal_step_pct"
alter vbal2 dc = 0
alter vup dc = 0

* read the pump capacitance and the filter resistor
destroy all
ac lin 1 20meg 20meg
let pump_cap_pf = -imag(i(vtm)) / (2 * pi * 20e6) * 1e12
let filter_ohm = -1 / real(i(vrm))
let filter_kohm = filter_ohm / 1000
let icpr_v = ($up_mid + $dn_mid) / 2 * 1e-6 * filter_ohm
echo "pump_cap_pf = $&pump_cap_pf"
echo "filter_kohm = $&filter_kohm"
echo "icpr_v = $&icpr_v"

* pulse up 1.2 ns and down 0.2 ns each 10 ns, as in lock with a 1 ns phase error
destroy all
tran 5p 32n 0 10p
meas tran pulse_charge integ i(vtp) from=21n to=31n
let pulse_charge_fc = pulse_charge * 1e15
let pulse_expected_fc = $up_mid * 1e-6 * 1e-9 * 1e15
echo "pulse_charge_fc = $&pulse_charge_fc"
echo "pulse_expected_fc = $&pulse_expected_fc"
meas tran dump_low min v(xpulse.dump) from=21n to=31n
meas tran dump_high max v(xpulse.dump) from=21n to=31n
let dump_low_mv = (dump_low - $vmid) * 1e3
let dump_high_mv = (dump_high - $vmid) * 1e3
echo "dump_low_mv = $&dump_low_mv"
echo "dump_high_mv = $&dump_high_mv"

* stop the pulses and step the force code from vtune at 0.4 V
alterparam pulse_on = 0
reset
destroy all
tran 5n 6.5u 0 5n
meas tran force_mid_v find v(vtune_f) at=2.45u
meas tran force_lo_v find v(vtune_f) at=4.45u
meas tran force_hi_v find v(vtune_f) at=6.45u
let settle_to = force_mid_v - 0.01
let force_cross = -1
meas tran force_cross when v(vtune_f)=settle_to rise=1 from=0.5u
if force_cross < 0
  set failures = 1
  echo "error: vtune never came within 10 mV of the forced voltage"
end
let force_settle_ns = (force_cross - 0.5e-6) * 1e9
echo "force_settle_ns = $&force_settle_ns"
echo "pump_failures = $failures"
.endc

.ic v(vtune_f)=0.4
.end

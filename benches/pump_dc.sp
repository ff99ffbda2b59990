* pump currents, balance trim and capacitance

vpump vdd_pump 0 {vdd}

* drive up and down as steady levels
vup up_src 0 0
vdn dn_src 0 0
xlup vdd_logic up_src up level_in
xlupb vdd_logic up_src upb level_inb
xldn vdd_logic dn_src dn level_in
xldnb vdd_logic dn_src dnb level_inb

* hold vtune for the currents, balance, capacitance and power
vtm vtune_m 0 dc {vdd/2} ac 1
xpump vdd_pump 0 up upb dn dnb vtune_m icp0 icp1 icp2 bal0 bal1 bal2 bal3 bal4 bal5 low low bias cp

* read the filter resistor at a frequency where C1 is a short
vrm vtune_r 0 dc {vdd/2} ac 1
xfilter_r vtune_r 0 loop_filter

.control
set num_threads=1
set failures = 0

* read the reference and the power at rest
op
let iref_ua = i(vcopy) * 1e6
let bias_mw = -i(vbias) * v(vdd_bias) * 1e3
let pump_mw = -i(vpump) * v(vdd_pump) * 1e3
echo "iref_ua = $&iref_ua"
echo "bias_mw = $&bias_mw"
echo "pump_mw = $&pump_mw"
set vddv = "$&v(vdd_bias)"
let vmid = $vddv / 2
let vhigh = $vddv - 0.4
let vstep = (vhigh - 0.4) / 4
set vmid = "$&vmid"
set vhigh = "$&vhigh"
set vstep = "$&vstep"

* sweep vtune over the window with up alone, then down alone, at codes 3, 7 and 0
foreach code 3 7 0
  alter vicp dc = $code
  alter vup dc = $vddv
  alter vdn dc = 0
  dc vtm 0.4 $vhigh $vstep
  let up_ua = i(vtm) * 1e6
  if length(up_ua) <> 5
    set failures = 1
    echo "error: the up sweep at code $code did not finish"
  end
  let u0 = up_ua[0]
  let u1 = up_ua[1]
  let u2 = up_ua[2]
  let u3 = up_ua[3]
  let u4 = up_ua[4]
  set ups = ( $&u0 $&u1 $&u2 $&u3 $&u4 )
  alter vup dc = 0
  alter vdn dc = $vddv
  dc vtm 0.4 $vhigh $vstep
  let dn_ua = -i(vtm) * 1e6
  if length(dn_ua) <> 5
    set failures = 1
    echo "error: the down sweep at code $code did not finish"
  end
  let up_ua = vector(5)
  let up_ua[0] = $ups[1]
  let up_ua[1] = $ups[2]
  let up_ua[2] = $ups[3]
  let up_ua[3] = $ups[4]
  let up_ua[4] = $ups[5]
  let mid_ua = (up_ua[2] + dn_ua[2]) / 2
  if $code = 3
    let point = 0
    while point < 5
      let volts = 0.4 + point * $vstep
      let up_now = up_ua[point]
      let dn_now = dn_ua[point]
      let pct = 200 * (up_now - dn_now) / (up_now + dn_now)
      echo "vtune_v = $&volts"
      echo "icp_up_ua = $&up_now"
      echo "icp_dn_ua = $&dn_now"
      echo "mismatch_pct = $&pct"
      let point = point + 1
    end
    echo "icp_code3_ua = $&mid_ua"
    set icp_mid = "$&mid_ua"
    let up_mid = up_ua[2]
    echo "icp_up_mid_ua = $&up_mid"
  end
  if $code = 7
    echo "icp_code7_ua = $&mid_ua"
    let change = 100 * abs(up_ua / up_ua[2] - 1)
    let change_dn = 100 * abs(dn_ua / dn_ua[2] - 1)
    let worst = vecmax(change)
    if vecmax(change_dn) > worst
      let worst = vecmax(change_dn)
    end
    echo "icp_code7_window_pct = $&worst"
  end
  if $code = 0
    echo "icp_code0_ua = $&mid_ua"
  end
end
alter vicp dc = 3
alter vdn dc = 0
alter vtm dc = $vmid

* Step the balance code from 0 to 63 with both switches at the dump node. The trim is a
* steady current, so its charge in a 10 ns reference cycle is that current times 10 ns.
dc vbal 0 63 1
let bal_ps = i(vtm) * 10e-9 / ($icp_mid * 1e-6) * 1e12
if length(bal_ps) <> 64
  set failures = 1
  echo "error: the balance sweep did not finish"
end
let zero_ps = bal_ps[32]
echo "balance_zero_ps = $&zero_ps"
let range_ps = bal_ps[63] - bal_ps[32]
echo "balance_range_ps = $&range_ps"
let range_ps = bal_ps[32] - bal_ps[0]
echo "balance_range_ps = $&range_ps"
let steps_down = 0
let code = 0
while code < 63
  let step_ps = bal_ps[code + 1] - bal_ps[code]
  echo "balance_step_ps = $&step_ps"
  if step_ps <= 0
    let steps_down = steps_down + 1
  end
  let code = code + 1
end
echo "balance_steps_down = $&steps_down"
alter vbal dc = 32

* read the pump capacitance and the filter resistor
ac lin 1 20meg 20meg
let pump_cap_pf = -imag(i(vtm)) / (2 * pi * 20e6) * 1e12
if pump_cap_pf <= 0
  set failures = 1
  echo "error: the ac run gave no pump capacitance"
end
let filter_ohm = -1 / real(i(vrm))
let filter_kohm = filter_ohm / 1000
let icpr_v = $icp_mid * 1e-6 * filter_ohm
echo "pump_cap_pf = $&pump_cap_pf"
echo "filter_kohm = $&filter_kohm"
echo "icpr_v = $&icpr_v"
echo "pump_failures = $failures"
.endc

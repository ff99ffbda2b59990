* pump charge through overlapping pulses

vpulse vdd_pulse 0 {vdd}

* Drive three pumps with pulses that overlap by the detector's measured reset pulse. The
* cycles lengthen dn or up by 0, 0, dn 60, dn 20, 0, up 20, up 60 and up 1000 ps. Each
* complement has its own source and buffer, so it never leads its true signal.
.subckt pulse_pair vdd up upb dn dnb
+ params: overlap=200p
vup up_s 0 pwl(0 0
+ 2n 0 2.04n {vdd} {2.04n+overlap} {vdd} {2.08n+overlap} 0
+ 12n 0 12.04n {vdd} {12.04n+overlap} {vdd} {12.08n+overlap} 0
+ 22n 0 22.04n {vdd} {22.04n+overlap} {vdd} {22.08n+overlap} 0
+ 32n 0 32.04n {vdd} {32.04n+overlap} {vdd} {32.08n+overlap} 0
+ 42n 0 42.04n {vdd} {42.04n+overlap} {vdd} {42.08n+overlap} 0
+ 52n 0 52.04n {vdd} {52.06n+overlap} {vdd} {52.1n+overlap} 0
+ 62n 0 62.04n {vdd} {62.1n+overlap} {vdd} {62.14n+overlap} 0
+ 72n 0 72.04n {vdd} {73.04n+overlap} {vdd} {73.08n+overlap} 0)
vupb upb_s 0 pwl(0 {vdd}
+ 2n {vdd} 2.04n 0 {2.04n+overlap} 0 {2.08n+overlap} {vdd}
+ 12n {vdd} 12.04n 0 {12.04n+overlap} 0 {12.08n+overlap} {vdd}
+ 22n {vdd} 22.04n 0 {22.04n+overlap} 0 {22.08n+overlap} {vdd}
+ 32n {vdd} 32.04n 0 {32.04n+overlap} 0 {32.08n+overlap} {vdd}
+ 42n {vdd} 42.04n 0 {42.04n+overlap} 0 {42.08n+overlap} {vdd}
+ 52n {vdd} 52.04n 0 {52.06n+overlap} 0 {52.1n+overlap} {vdd}
+ 62n {vdd} 62.04n 0 {62.1n+overlap} 0 {62.14n+overlap} {vdd}
+ 72n {vdd} 72.04n 0 {73.04n+overlap} 0 {73.08n+overlap} {vdd})
vdn dn_s 0 pwl(0 0
+ 2n 0 2.04n {vdd} {2.04n+overlap} {vdd} {2.08n+overlap} 0
+ 12n 0 12.04n {vdd} {12.04n+overlap} {vdd} {12.08n+overlap} 0
+ 22n 0 22.04n {vdd} {22.1n+overlap} {vdd} {22.14n+overlap} 0
+ 32n 0 32.04n {vdd} {32.06n+overlap} {vdd} {32.1n+overlap} 0
+ 42n 0 42.04n {vdd} {42.04n+overlap} {vdd} {42.08n+overlap} 0
+ 52n 0 52.04n {vdd} {52.04n+overlap} {vdd} {52.08n+overlap} 0
+ 62n 0 62.04n {vdd} {62.04n+overlap} {vdd} {62.08n+overlap} 0
+ 72n 0 72.04n {vdd} {72.04n+overlap} {vdd} {72.08n+overlap} 0)
vdnb dnb_s 0 pwl(0 {vdd}
+ 2n {vdd} 2.04n 0 {2.04n+overlap} 0 {2.08n+overlap} {vdd}
+ 12n {vdd} 12.04n 0 {12.04n+overlap} 0 {12.08n+overlap} {vdd}
+ 22n {vdd} 22.04n 0 {22.1n+overlap} 0 {22.14n+overlap} {vdd}
+ 32n {vdd} 32.04n 0 {32.06n+overlap} 0 {32.1n+overlap} {vdd}
+ 42n {vdd} 42.04n 0 {42.04n+overlap} 0 {42.08n+overlap} {vdd}
+ 52n {vdd} 52.04n 0 {52.04n+overlap} 0 {52.08n+overlap} {vdd}
+ 62n {vdd} 62.04n 0 {62.04n+overlap} 0 {62.08n+overlap} {vdd}
+ 72n {vdd} 72.04n 0 {72.04n+overlap} 0 {72.08n+overlap} {vdd})
xbup up_s 0 0 vdd vdd up sky130_fd_sc_hd__buf_2
xbupb upb_s 0 0 vdd vdd upb sky130_fd_sc_hd__buf_2
xbdn dn_s 0 0 vdd vdd dn sky130_fd_sc_hd__buf_2
xbdnb dnb_s 0 0 vdd vdd dnb sky130_fd_sc_hd__buf_2
cw_up up 0 3f ; 30 um
cw_upb upb 0 3f ; 30 um
cw_dn dn 0 3f ; 30 um
cw_dnb dnb 0 3f ; 30 um
.ends

xpairl vdd_logic lup lupb ldn ldnb pulse_pair overlap={overlap}
xpairm vdd_logic mup mupb mdn mdnb pulse_pair overlap={overlap}
xpairh vdd_logic hup hupb hdn hdnb pulse_pair overlap={overlap}

* hold vtune at the window ends and vmid
vtl vtune_l 0 0.4
vtp vtune_p 0 {vdd/2}
vth vtune_h 0 {vdd-0.4}
xpumpl vdd_pulse 0 lup lupb ldn ldnb vtune_l icp0 icp1 icp2 bal0 bal1 bal2 bal3 bal4 bal5 low low bias cp
xpumpm vdd_pulse 0 mup mupb mdn mdnb vtune_p icp0 icp1 icp2 bal0 bal1 bal2 bal3 bal4 bal5 low low bias cp
xpumph vdd_pulse 0 hup hupb hdn hdnb vtune_h icp0 icp1 icp2 bal0 bal1 bal2 bal3 bal4 bal5 low low bias cp

.save i(vtl) i(vtp) i(vth) v(xpumpm.dump) v(vdd_logic)

.control
set num_threads=1
set failures = 0

* pulse three pumps with the measured reset pulse as overlap
tran 5p 81n 0 5p
let vmid = v(vdd_logic)[0] / 2
let vhigh = v(vdd_logic)[0] - 0.4
set vmid = "$&vmid"
set vhigh = "$&vhigh"
foreach level 1 2 3
  if $level = 1
    set vsource = vtl
    echo "pulse_vtune_v = 0.4"
  end
  if $level = 2
    set vsource = vtp
    echo "pulse_vtune_v = $vmid"
  end
  if $level = 3
    set vsource = vth
    echo "pulse_vtune_v = $vhigh"
  end
  let charges = vector(7)
  let cycle = 1
  while cycle < 8
    let from = cycle * 10n + 1n
    let to = from + 10n
    if cycle = 7
      let to = 81n
    end
    let charge = 1
    meas tran charge integ i($vsource) from=$&from to=$&to
    if charge = 1
      set failures = 1
      echo "error: no pulse charge in cycle $&cycle"
    end
    let index = cycle - 1
    let charges[$&index] = charge * 1e15
    let cycle = cycle + 1
  end
  let zero_fc = (charges[0] + charges[3]) / 2
  let dn60_fc = charges[1]
  let dn20_fc = charges[2]
  let up20_fc = charges[4]
  let up60_fc = charges[5]
  let long_fc = charges[6]
  echo "pulse_charge_dn60_fc = $&dn60_fc"
  echo "pulse_charge_dn20_fc = $&dn20_fc"
  echo "pulse_charge_zero_fc = $&zero_fc"
  echo "pulse_charge_up20_fc = $&up20_fc"
  echo "pulse_charge_up60_fc = $&up60_fc"
  let offset_ps = zero_fc * 1e-15 / (icp_mid_ua * 1e-6) * 1e12
  echo "zero_offset_ps = $&offset_ps"
  let gain_up = (up20_fc - zero_fc) / 20
  let gain_dn = (zero_fc - dn20_fc) / 20
  let asymmetry = 200 * (gain_up - gain_dn) / (gain_up + gain_dn)
  echo "sign_asymmetry_pct = $&asymmetry"

  * check the charge through a 1 ns single-sided pulse at vmid
  if $level = 2
    let long_expected_fc = up_mid_ua * 1e-6 * 1e-9 * 1e15 + zero_fc
    echo "long_charge_fc = $&long_fc"
    echo "long_expected_fc = $&long_expected_fc"
  end
end

* read the dump node through that pulse
let dump_low = 1
let dump_high = -1
meas tran dump_low min v(xpumpm.dump) from=71n to=81n
meas tran dump_high max v(xpumpm.dump) from=71n to=81n
if dump_low > dump_high
  set failures = 1
  echo "error: the dump node was not measured"
end
let dump_low_mv = (dump_low - $vmid) * 1e3
let dump_high_mv = (dump_high - $vmid) * 1e3
echo "dump_low_mv = $&dump_low_mv"
echo "dump_high_mv = $&dump_high_mv"
echo "pump_failures = $failures"
.endc

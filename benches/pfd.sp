* pfd reset pulse and phase response
.options method=trap
.param skew=0

* supply the bench
vdd vdd 0 {vdd}

* drive the clocks through kit clock buffers
vref ref_src 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
vdiv div_src 0 pulse(0 {vdd} {2n+skew} 50p 50p 4.95n 10n)
xbref ref_src 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4
xbdiv div_src 0 0 vdd vdd div sky130_fd_sc_hd__clkbuf_4

* place the detector
xdut vdd 0 ref div up upb dn dnb pfd

* bias the pump, with the oscillator's legs into diodes of their own
xbias vdd 0 bias itail igate iamp bias
xmtail itail itail 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmgate igate igate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmamp iamp iamp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* load the outputs with the pump and filter (icp 3, bal 32, released)
xpump vdd 0 up upb dn dnb vtune icp0 icp1 icp2 bal0 bal1 bal2 bal3 bal4 bal5 force0 force1 bias cp
xfilter vtune 0 loop_filter
vhigh high_src 0 {vdd}
xbh1 high_src 0 0 vdd vdd icp0 sky130_fd_sc_hd__buf_2
xbh2 high_src 0 0 vdd vdd icp1 sky130_fd_sc_hd__buf_2
xbh3 high_src 0 0 vdd vdd bal5 sky130_fd_sc_hd__buf_2
xbl1 0 0 0 vdd vdd icp2 sky130_fd_sc_hd__buf_2
xbl2 0 0 0 vdd vdd bal0 sky130_fd_sc_hd__buf_2
xbl3 0 0 0 vdd vdd bal1 sky130_fd_sc_hd__buf_2
xbl4 0 0 0 vdd vdd bal2 sky130_fd_sc_hd__buf_2
xbl5 0 0 0 vdd vdd bal3 sky130_fd_sc_hd__buf_2
xbl8 0 0 0 vdd vdd bal4 sky130_fd_sc_hd__buf_2
xbl6 0 0 0 vdd vdd force0 sky130_fd_sc_hd__buf_2
xbl7 0 0 0 vdd vdd force1 sky130_fd_sc_hd__buf_2
.ic v(vtune)={vdd/2}

.control
set num_threads=1
set failures = 0

* run aligned, ref leading and ref lagging (skew is div minus ref)
foreach case 0 100e-12 -100e-12
  alterparam skew = $case
  reset
  tran 1p 16n 0 2p
  let half = v(vdd)[0] / 2

  * measure the second cycle
  let skew_s = -1
  let up_s = -1
  let dn_s = -1
  let upb_s = -1
  meas tran skew_s trig v(ref) val=$&half rise=2 targ v(div) val=$&half rise=2
  meas tran up_s trig v(up) val=$&half rise=2 targ v(up) val=$&half fall=2
  meas tran dn_s trig v(dn) val=$&half rise=2 targ v(dn) val=$&half fall=2
  meas tran upb_s trig v(upb) val=$&half fall=2 targ v(upb) val=$&half rise=2
  if up_s lt 0 or dn_s lt 0 or upb_s lt 0
    echo "error: a pulse measure failed at skew $case"
    let count = $failures + 1
    set failures = $&count
  end

  let skew_ps = skew_s * 1e12
  let up_ps = up_s * 1e12
  let dn_ps = dn_s * 1e12
  let upb_ps = upb_s * 1e12
  echo "skew $&skew_ps ps at the pins: up $&up_ps ps, upb $&upb_ps ps, dn $&dn_ps ps"
  if $case = 0
    set reset_ps = $&up_ps
    set reset_dn_ps = $&dn_ps
  end
  if $case gt 0
    set lead_up_ps = $&up_ps
    set lead_dn_ps = $&dn_ps
  end
  if $case lt 0
    set lag_up_ps = $&up_ps
    set lag_dn_ps = $&dn_ps
  end
end

* report only when every measure ran
if $failures gt 0
  echo "error: $failures cases failed, no figures printed"
  quit 1
end
echo "reset_ps = $reset_ps"
echo "reset_dn_ps = $reset_dn_ps"

* print the reset pulse of both outputs under one name, so the row holds each
echo "reset_pulse_ps = $reset_ps"
echo "reset_pulse_ps = $reset_dn_ps"
echo "lead_up_ps = $lead_up_ps"
echo "lead_dn_ps = $lead_dn_ps"
echo "lag_up_ps = $lag_up_ps"
echo "lag_dn_ps = $lag_dn_ps"
.endc
.end

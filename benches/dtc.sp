* dtc range, gain and linearity
.options method=trap
.param c0=0 c1=0 c2=0 c3=0 c4=0 c5=0 c6=0 c7=0

* supply the dtc through its own meter
vdd vdd 0 {vdd}
vmeter vdd vdd_dtc 0

* take the reference current from the bias cell, the oscillator's legs into diodes
xbias vdd 0 bias itail igate iamp bias
xmtail itail itail 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmgate igate igate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmamp iamp iamp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* drive ref through a kit clock buffer
vref ref_src 0 pulse(0 {vdd} 0.5n 50p 50p 4.95n 10n)
xbref ref_src 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4

* drive the code bits through kit buffers
vc0 cs0 0 {c0*vdd}
vc1 cs1 0 {c1*vdd}
vc2 cs2 0 {c2*vdd}
vc3 cs3 0 {c3*vdd}
vc4 cs4 0 {c4*vdd}
vc5 cs5 0 {c5*vdd}
vc6 cs6 0 {c6*vdd}
vc7 cs7 0 {c7*vdd}
xbc0 cs0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xbc1 cs1 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xbc2 cs2 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xbc3 cs3 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
xbc4 cs4 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
xbc5 cs5 0 0 vdd vdd code5 sky130_fd_sc_hd__buf_2
xbc6 cs6 0 0 vdd vdd code6 sky130_fd_sc_hd__buf_2
xbc7 cs7 0 0 vdd vdd code7 sky130_fd_sc_hd__buf_2

* place the converter
xdut vdd_dtc 0 ref ref_dly code0 code1 code2 code3 code4 code5 code6 code7 bias dtc

* load ref_dly with both detectors, div 3 ns after ref
vdiv div_src 0 pulse(0 {vdd} 3.5n 50p 50p 4.95n 10n)
xbdiv div_src 0 0 vdd vdd div sky130_fd_sc_hd__clkbuf_4
xpfd vdd 0 ref_dly div up upb dn dnb pfd
xbbpd vdd 0 ref_dly div late bbpd

.control
set num_threads=1
set failures = 0
set codes = ( 0 1 64 127 128 192 255 )
set delays = ( )

* run each code into the second reference cycle
foreach code $codes
  let bits = $code
  let b0 = bits % 2
  let bits = floor(bits / 2)
  let b1 = bits % 2
  let bits = floor(bits / 2)
  let b2 = bits % 2
  let bits = floor(bits / 2)
  let b3 = bits % 2
  let bits = floor(bits / 2)
  let b4 = bits % 2
  let bits = floor(bits / 2)
  let b5 = bits % 2
  let bits = floor(bits / 2)
  let b6 = bits % 2
  let bits = floor(bits / 2)
  let b7 = bits % 2
  alterparam c0 = $&b0
  alterparam c1 = $&b1
  alterparam c2 = $&b2
  alterparam c3 = $&b3
  alterparam c4 = $&b4
  alterparam c5 = $&b5
  alterparam c6 = $&b6
  alterparam c7 = $&b7
  reset
  tran 2p 12.5n 0 5p
  let half = v(vdd)[0] / 2

  * measure delay on the second cycle, the rest on the first
  let rise_s = -1
  let high_s = -1
  let current_a = -1
  meas tran rise_s trig v(ref) val=$&half rise=2 targ v(ref_dly) val=$&half rise=2
  meas tran high_s trig v(ref_dly) val=$&half rise=1 targ v(ref_dly) val=$&half fall=1
  meas tran current_a avg i(vmeter) from=0.5n to=10.5n
  let power_w = current_a * v(vdd)[0]

  * measure the ramp slope where the first inverter trips
  let trip_s = -1
  let ramp_early = -1
  let ramp_late = -1
  meas tran trip_s when v(xdut.sharp1)=$&half rise=2
  let t_early = trip_s - 5p
  let t_late = trip_s + 5p
  meas tran ramp_early find v(xdut.ramp) at=$&t_early
  meas tran ramp_late find v(xdut.ramp) at=$&t_late
  let slope_s = (ramp_late - ramp_early) / 10p
  if rise_s le 0 or high_s le 0 or current_a le 0 or trip_s le 0 or ramp_early lt 0 or ramp_late lt 0 or slope_s ge 0
    echo "error: a measure failed at code $code"
    let count = $failures + 1
    set failures = $&count
  end

  let delay_ps = rise_s * 1e12
  let high_ns = high_s * 1e9
  let power_mw = power_w * 1e3
  let slope_v_per_ns = -slope_s * 1e-9
  echo "code $code: delay $&delay_ps ps, ref_dly high $&high_ns ns, slope $&slope_v_per_ns V/ns, $&power_mw mW"
  set delays = ( $delays $&delay_ps )
  set power_mw = $&power_mw
  set slope_v_per_ns = $&slope_v_per_ns
end

* report only when every measure ran
if $failures gt 0
  echo "error: $failures codes failed, no figures printed"
  quit 1
end

* compute range, gain and worst INL against the end-point line
let last = $#codes
let d0 = $delays[1]
let range = $delays[$&last] - d0
let gain = range / $codes[$&last]
let inl = 0
let k = 0
foreach code $codes
  let k = k + 1
  let dev = abs(($delays[$&k] - d0 - gain * $code) / gain)
  if dev gt inl
    let inl = dev
  end
end

* count the steps where the delay falls
let steps_down = 0
let k = 1
while k lt last
  let next = k + 1
  if $delays[$&next] le $delays[$&k]
    echo "delay falls between codes $codes[$&k] and $codes[$&next]"
    let steps_down = steps_down + 1
  end
  let k = next
end

echo "d0_ps = $&d0"
echo "range_ps = $&range"
echo "gain_ps = $&gain"
echo "inl_lsb = $&inl"
echo "steps_down = $&steps_down"
echo "dtc_mw = $power_mw"
echo "slope_v_per_ns = $slope_v_per_ns"
.endc
.end

* bbpd offset and hold timing
.options method=trap
.param shift=0

* supply the bench
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}

* bias the DTC, with the oscillator's legs into diodes of their own
xbias vdd 0 bias itail igate iamp bias
xmtail itail itail 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmgate igate igate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmamp iamp iamp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Use sine sources squared by a small buffer, because pulse breakpoints on the incommensurate
* div period stall the time step. ck runs at twice the div rate, so div moves 1 ps a cycle.
* ref starts high and m2 changes midway between ck edges, so the first rising edges of
* ref_dly and div are those of cycle 1.
vref ref_src 0 sin({vdd/2} {vdd/2} 100meg 0 0 90)
vck ck_src 0 sin({vdd/2} {vdd/2} {2/10.001n} 0 0 {-90-360*shift/5.0005n})
vmod mod_src 0 sin({vdd/2} {vdd/2} {1/10.001n} 0 0 {-135-360*shift/10.001n})
xsref ref_src 0 0 vdig vdig ref sky130_fd_sc_hd__clkbuf_1
xsck ck_src 0 0 vdig vdig ck sky130_fd_sc_hd__clkbuf_1
xsmod mod_src 0 0 vdig vdig m2 sky130_fd_sc_hd__clkbuf_1

* make ref_dly as the top does, through the reference buffer and the DTC at code 128
xrefbuf ref 0 0 vdd vdd ref_buf sky130_fd_sc_hd__clkbuf_4
vcode_high code_high 0 {vdd}
xbcode0 0 0 0 vdig vdig code0 sky130_fd_sc_hd__buf_2
xbcode1 0 0 0 vdig vdig code1 sky130_fd_sc_hd__buf_2
xbcode2 0 0 0 vdig vdig code2 sky130_fd_sc_hd__buf_2
xbcode3 0 0 0 vdig vdig code3 sky130_fd_sc_hd__buf_2
xbcode4 0 0 0 vdig vdig code4 sky130_fd_sc_hd__buf_2
xbcode5 0 0 0 vdig vdig code5 sky130_fd_sc_hd__buf_2
xbcode6 0 0 0 vdig vdig code6 sky130_fd_sc_hd__buf_2
xbcode7 code_high 0 0 vdig vdig code7 sky130_fd_sc_hd__buf_2
xdtc vdd 0 ref_buf ref_dly code0 code1 code2 code3 code4 code5 code6 code7 bias dtc

* make div as the MMD does, from its retiming flop and clkbuf_16
xretime vdd 0 ck m2 divq retime
cw_divq divq 0 1f ; 10 um
xdivbuf divq 0 0 vdd vdd div sky130_fd_sc_hd__clkbuf_16
cw_div_mmd div 0 6f ; 60 um, to the capture flops and the port

* load div with the MMD's capture flops
xcap0 div 0 0 0 vdd vdd p0 sky130_fd_sc_hd__dfxtp_1
xcap1 div 0 0 0 vdd vdd p1 sky130_fd_sc_hd__dfxtp_1
xcap2 div 0 0 0 vdd vdd p2 sky130_fd_sc_hd__dfxtp_1
xcap3 div 0 0 0 vdd vdd p3 sky130_fd_sc_hd__dfxtp_1
xcap4 div 0 0 0 vdd vdd ext ext_n sky130_fd_sc_hd__dfxbp_1

* place the detectors with the top's wires, and load late with a logic flop
cw_ref_dly ref_dly 0 8f ; 80 um to detector, sampler
cw_div div 0 15f ; 150 um to detector, sampler, logic
xdut vdd 0 ref_dly div late bbpd
xpfd vdd 0 ref_dly div up upb dn dnb pfd
xflop div late 0 0 vdig vdig sign sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
let cycles = 21

* find the skew of the second cycle with no shift
echo "bbpd: aligning div with ref_dly"
tran 5p 20n 0 5p
let half = v(vdd)[0] / 2
let skew_s = -1
meas tran skew_s trig v(ref_dly) val=$&half rise=2 targ v(div) val=$&half rise=2
if skew_s = -1
  echo "error: no second div or ref_dly edge to align"
  quit 1
end

* start the sweep 10 ps early in the second cycle
let start = -10p - skew_s
alterparam shift = $&start
reset
echo "bbpd: sweeping div from 10 ps early over $&cycles cycles"
tran 5p 230n 0 5p
let half = v(vdd)[0] / 2
let lower = (v(xdut.outp) + v(xdut.outn) - abs(v(xdut.outp) - v(xdut.outn))) / 2
set failures = 0
set skews = ( )
set decisions = ( )
set resolves = ( )

* Read one decision a cycle from the second on. ref_dly starts high, so its falls run one
* ahead of its rises.
let k = 1
while k le cycles
  let edge = k + 1
  let fall_edge = k + 2
  let skew_s = -1
  let rise_s = -1
  let fall_s = -1
  meas tran skew_s trig v(ref_dly) val=$&half rise=$&edge targ v(div) val=$&half rise=$&edge
  meas tran rise_s when v(ref_dly)=$&half rise=$&edge
  meas tran fall_s when v(ref_dly)=$&half fall=$&fall_edge
  if skew_s = -1 or rise_s lt 0 or fall_s lt 0
    echo "error: clock edges of cycle $&k not found"
    let count = $failures + 1
    set failures = $&count
  end

  * time the sampler from whichever output falls first
  let resolve_s = -1
  meas tran resolve_s when lower=$&half fall=1 td=$&rise_s
  let resolve_s = resolve_s - rise_s
  if resolve_s le 0 or resolve_s ge fall_s - rise_s
    echo "error: no decision in cycle $&k"
    let count = $failures + 1
    set failures = $&count
  end

  * read late before the decision moves and after the falling edge
  let before = -1
  let during = -1
  let after = -1
  let at_before = rise_s + 0.5n
  let at_during = fall_s - 0.2n
  let at_after = fall_s + 2n
  meas tran before find v(late) at=$&at_before
  meas tran during find v(late) at=$&at_during
  meas tran after find v(late) at=$&at_after
  if before lt -0.5 or during lt -0.5 or after lt -0.5
    echo "error: late not read in cycle $&k"
    let count = $failures + 1
    set failures = $&count
  end
  let decision = after gt half
  if k gt 1
    if (before gt half) ne previous or (during gt half) ne previous
      echo "error: late moved before the ref_dly falling edge in cycle $&k"
      let count = $failures + 1
      set failures = $&count
    end
  end
  let previous = decision

  let skew_ps = skew_s * 1e12
  let resolve_ps = resolve_s * 1e12
  echo "bbpd: cycle $&k, skew $&skew_ps ps, late $&decision, resolve $&resolve_ps ps"
  set skews = ( $skews $&skew_ps )
  set decisions = ( $decisions $&decision )
  set resolves = ( $resolves $&resolve_ps )
  let k = k + 1
end

* find the single flip from early to late
let flips = 0
let k = 2
while k le cycles
  let last = k - 1
  if $decisions[$&k] ne $decisions[$&last]
    let flips = flips + 1
    let offset = ($skews[$&k] + $skews[$&last]) / 2
    let flip_cycle = k
  end
  let k = k + 1
end
if flips ne 1 or $decisions[1] ne 0
  echo "error: $&flips flips over the sweep, expected one from early to late"
  let count = $failures + 1
  set failures = $&count
end

* find the slowest sampler decision in the sweep
let slowest = 0
foreach resolve $resolves
  if $resolve gt slowest
    let slowest = $resolve
  end
end

* time late from the ref_dly falling edge of the flip cycle
let fall_flip = -1
let late_s = -1
if flips = 1
  let edge = flip_cycle + 2
  meas tran fall_flip when v(ref_dly)=$&half fall=$&edge
  meas tran late_s when v(late)=$&half rise=1 td=$&fall_flip
end
let hold_s = late_s - fall_flip
if fall_flip lt 0 or late_s lt 0 or hold_s le 0 or hold_s ge 5n
  echo "error: late did not follow the ref_dly falling edge of the flip cycle"
  let count = $failures + 1
  set failures = $&count
end

* time the 20 to 80 % rise of both inputs in the last cycle
let edge = cycles + 1
let lower_v = v(vdd)[0] / 5
let upper_v = v(vdd)[0] * 4 / 5
foreach net ref_dly div
  let t20 = -1
  let t80 = -1
  meas tran t20 when v($net)=$&lower_v rise=$&edge
  meas tran t80 when v($net)=$&upper_v rise=$&edge
  if t20 lt 0 or t80 le t20
    echo "error: the rise of $net not found"
    let count = $failures + 1
    set failures = $&count
  end
  let {$net}_rise_ps = (t80 - t20) * 1e12
end

if $failures gt 0
  echo "error: $failures checks failed, no figures printed"
  quit 1
end
let hold_ps = hold_s * 1e12
echo "offset_ps = $&offset"
echo "resolve_ps = $&slowest"
echo "late_after_fall_ps = $&hold_ps"
echo "ref_dly_rise_ps = $&ref_dly_rise_ps"
echo "div_rise_ps = $&div_rise_ps"
.endc
.end

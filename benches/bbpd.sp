* bbpd offset and hold timing
.options method=trap

* supply the bench
vdd vdd 0 {vdd}

* drive the clocks through kit clock buffers, div one picosecond slower a cycle from about -10 ps
* Sine sources are used because pulse breakpoints on the incommensurate div period stall the time step.
* A small buffer squares each sine first, so the clock buffers see gate-driven edges as in the chip.
vref ref_src 0 sin({vdd/2} {vdd/2} 100meg 0 0 -90)
vdiv div_src 0 sin({vdd/2} {vdd/2} {1/10.001n} 0 0 {-90+360*10p/10.001n})
xsref ref_src 0 0 vdd vdd ref_sq sky130_fd_sc_hd__clkbuf_1
xsdiv div_src 0 0 vdd vdd div_sq sky130_fd_sc_hd__clkbuf_1
xbref ref_sq 0 0 vdd vdd ref_dly sky130_fd_sc_hd__clkbuf_4
xbdiv div_sq 0 0 vdd vdd div sky130_fd_sc_hd__clkbuf_4

* load the nets with the pfd and late with a logic flop
xdut vdd 0 ref_dly div late bbpd
xpfd vdd 0 ref_dly div up upb dn dnb pfd
xflop div late 0 0 vdd vdd sign sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
tran 5p 214n 0 5p
let half = v(vdd)[0] / 2
let lower = (v(xdut.outp) + v(xdut.outn) - abs(v(xdut.outp) - v(xdut.outn))) / 2
let cycles = 21
set failures = 0
set skews = ( )
set decisions = ( )
set resolves = ( )

* read one decision a cycle
let k = 1
while k le cycles
  let skew_s = -1
  let rise_s = -1
  let fall_s = -1
  meas tran skew_s trig v(ref_dly) val=$&half rise=$&k targ v(div) val=$&half rise=$&k
  meas tran rise_s when v(ref_dly)=$&half rise=$&k
  meas tran fall_s when v(ref_dly)=$&half fall=$&k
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
  echo "cycle $&k: skew $&skew_ps ps, late $&decision, resolve $&resolve_ps ps"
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
  meas tran fall_flip when v(ref_dly)=$&half fall=$&flip_cycle
  meas tran late_s when v(late)=$&half rise=1 td=$&fall_flip
end
let hold_s = late_s - fall_flip
if fall_flip lt 0 or late_s lt 0 or hold_s le 0 or hold_s ge 5n
  echo "error: late did not follow the ref_dly falling edge of the flip cycle"
  let count = $failures + 1
  set failures = $&count
end

if $failures gt 0
  echo "error: $failures checks failed, no figures printed"
  quit 1
end
let hold_ps = hold_s * 1e12
echo "offset_ps = $&offset"
echo "resolve_ps = $&slowest"
echo "late_after_fall_ps = $&hold_ps"
.endc
.end

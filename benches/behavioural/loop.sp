* behavioural loop at ratio 31.25

.include $ROOT/benches/behavioural/models.spice

* Start-up state
* ref_start puts the first delayed reference edge 200 ps ahead of the first
* divider edge, with vtune preset at vmid.
.param vtune_start={vmid}
.param ref_start=4.716e-9

* Reference
.model ref_law d_osc(cntl_array=[0 1] freq_array=[{fref} {fref}] duty_cycle=0.5
+ init_phase={360*(0.5-ref_start*fref)} rise_delay={t_gate} fall_delay={t_gate})
vref_control ref_control 0 0
aref ref_control ref ref_law

* Logic in Icarus
.model logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/lobbyclock_cosim.vvp"]
+ delay=10e-12
.model to_bit adc_bridge(in_low=0.5 in_high=0.5 rise_delay={t_gate} fall_delay={t_gate})
vreset reset_level 0 pwl(0 1 0.1n 1 0.11n 0 1n 0 1.01n 1)
areset [reset_level] [rst_n] to_bit
alogic [div ref rst_n late]
+ [r4 r3 r2 r1 r0 code7 code6 code5 code4 code3 code2 code1 code0 bank2 bank1 bank0 icp2 icp1 icp0
+ bal5 bal4 bal3 bal2 bal1 bal0 force1 force0 late_sampled gain_up gain_down locked settle] logic_rtl

* Loop
xdtc ref code7 code6 code5 code4 code3 code2 code1 code0 ref_dly dtc_model
xpfd ref_dly div up dn pfd_model
xpump up dn vtune pump_model
xfilter vtune filter_model
xvco vtune vco_out vco_model
xdiv2 vco_out ck div2_model
xmmd ck r4 r3 r2 r1 r0 div mmd_model
xbbpd ref_dly div late bbpd_model

* Detector error integrator, 1 V per ns of up minus dn
berror 0 error_ns i=v(xpump.up_level)-v(xpump.dn_level)
cerror error_ns 0 1e-9
aprobe [late_sampled r4] [late_level ratio_level] to_level

.ic v(vtune)={vtune_start} v(xfilter.mid)={vtune_start} v(error_ns)=0
.options method=trap

* The tristate detector makes up minus dn last exactly div minus ref_dly,
* so the integrator gains that error once a cycle. It is read on a 10 ns
* grid, where no pulse is running.
.control
echo "behavioural: transient to 2.01 us"
tran 10n 2.01u 0 5p uic

echo "behavioural: error of each reference cycle"
linearize error_ns late_level ratio_level
let cycles = length(error_ns) - 1
let error_ps = vector(cycles)
let k = 0
while k < cycles
  let error_ps[k] = (error_ns[k + 1] - error_ns[k]) * 1000
  let k = k + 1
end

* largest error over the last 20 cycles
let worst = 0
let k = cycles - 20
while k < cycles
  if abs(error_ps[k]) > worst
    let worst = abs(error_ps[k])
  end
  let k = k + 1
end

* settling to within 10 ps, to the end of the run
let settled_cycle = 0
let k = 0
while k < cycles
  if abs(error_ps[k]) > 10
    let settled_cycle = k + 1
  end
  let k = k + 1
end
let settling = settled_cycle * 10

* recorded decision against the sign of the error two grid points earlier
let mismatches = 0
let k = 0
while k < cycles - 2
  if abs(error_ps[k]) > 0.05
    if (error_ps[k] > 0) ne (late_level[k + 2] > 0.5)
      let mismatches = mismatches + 1
    end
  end
  let k = k + 1
end

* carries must come in 5 of 8 cycles
* An undefined vector raises an ngspice error, which voids the run.
let carries = 0
let k = 0
while k < cycles
  if ratio_level[k] > 0.5
    let carries = carries + 1
  end
  let k = k + 1
end
let carry_share = carries / cycles
if abs(carry_share - 0.625) > 0.02
  echo "behavioural: the logic gave carries in $&carry_share of the cycles"
  let stop = logic_not_running
end

let initial = error_ps[0]
echo "behavioural: $&cycles reference cycles"
echo "initial_error_ps = $&initial"
echo "phase_error_ps = $&worst"
echo "settling_ns = $&settling"
echo "late_mismatches = $&mismatches"
.endc
.end

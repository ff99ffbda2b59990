multi-modulus divider at 1.75 GHz from the divide-by-2, ratio 15 held, then fractions 5/8 and 1/2
.include ../spice/mmd.spice

.param period=571.43p   ; the MMD's clock, 1.75 GHz
.param tstep=11.4p   ; 50 steps a ck period
.param tstop=180n  ; 19 div edges, the last by about 171 ns at fast_hot_low

* power the divider on its own source
vbench vdd 0 {vdd}
vmmd vddmmd 0 {vdd}

* bias the blocks, the oscillator legs into diodes of their own
xbias vdd 0 bias itail igate iamp bias
xmtail itail itail 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmgate igate igate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmamp iamp iamp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Drive the divide-by-2 at 3.5 GHz through half the tank's parallel resistance a side
* (Q 10, 1.5 nH). The drive starts at its peak, so that at the operating point one latch
* holds and the ring has a static state, and the tilt starts the latches off their balanced point.
vtank_p tank_src_p 0 sin(0.95 0.5 {2/period} 0 0 90)
vtank_n tank_src_n 0 sin(0.95 0.5 {2/period} 0 0 270)
rtank_p tank_src_p tank_p 150
rtank_n tank_src_n tank_n 150
xdiv2 vdd 0 tank_p tank_n i_p i_n q_p q_n bias div2
.ic v(i_p)=1.7 v(i_n)=1.5 v(divclk)=0

* clock the divider through its converter, as the top does
xconv_mmd vdd 0 i_p i_n ck bias cml2cmos
xconv_dummy vdd 0 q_p q_n dummy_out bias cml2cmos
cw_ck ck 0 3f   ; 30 um
cw_dummy dummy_out 0 2f   ; stub matching the converter to the divider
xmmd vddmmd 0 ck r0 r1 r2 r3 r4 div mmd

* Load I and Q with the bus and the eight lane converters on each, about 3.5 fF an input.
* The lanes' transistors cost ten times the divider's run time, and their chains do not load I and Q.
cw_i_p i_p 0 20f   ; 200 um bus along four lanes
cw_i_n i_n 0 20f
cw_q_p q_p 0 20f
cw_q_n q_n 0 20f
clanes_i_p i_p 0 28f
clanes_i_n i_n 0 28f
clanes_q_p q_p 0 28f
clanes_q_n q_n 0 28f

* load div as the logic's clock root would
xdivload div 0 0 vdd vdd divload sky130_fd_sc_hd__clkbuf_4
cdivload divload 0 20f
xdivclk div 0 0 vdd vdd divclk sky130_fd_sc_hd__clkbuf_2

* Run the ratio sequence in XSPICE flops clocked by divclk. They stand for the logic, and
* transistor flops here cost as much time as the divider itself.
.model div_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
.model ratio_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.model flop_low d_dff(ic=0 clk_delay=300p set_delay=300p reset_delay=300p rise_delay=20p fall_delay=20p)
.model flop_high d_dff(ic=1 clk_delay=300p set_delay=300p reset_delay=300p rise_delay=20p fall_delay=20p)
.model gate_inv d_inverter(rise_delay=50p fall_delay=50p)
.model gate_and d_and(rise_delay=50p fall_delay=50p)
.model gate_or d_or(rise_delay=50p fall_delay=50p)
.model level_high d_pullup(load=0)
aclock [divclk] [clock] div_in

* Start at 16 for two div edges, so the fourth cell fires before it is parked, hold 15 for three,
* then switch from 5/8 to 1/2 after fourteen. Counting edges keeps each switch clear of every
* clock edge, where a timed source would race the edge at some corners.
ahigh select_in level_high
as0 select_in clock null null s0 null flop_low
as1 s0 clock null null s1 null flop_low
as2 s1 clock null null s2 null flop_low
as3 s2 clock null null s3 null flop_low
as4 s3 clock null null s4 null flop_low
as5 s4 clock null null s5 null flop_low
as6 s5 clock null null s6 null flop_low
as7 s6 clock null null s7 null flop_low
as8 s7 clock null null s8 null flop_low
as9 s8 clock null null s9 null flop_low
as10 s9 clock null null s10 null flop_low
as11 s10 clock null null s11 null flop_low
as12 s11 clock null null s12 null flop_low
as13 s12 clock null null selq_d null flop_low

* circulate the 5/8 carries (0 1 0 1 1 0 1 1)
aa0 a1 clock null null a0 null flop_low
aa1 a2 clock null null a1 null flop_high
aa2 a3 clock null null a2 null flop_low
aa3 a4 clock null null a3 null flop_high
aa4 a5 clock null null a4 null flop_high
aa5 a6 clock null null a5 null flop_low
aa6 a7 clock null null a6 null flop_high
aa7 a0 clock null null a7 null flop_high

* alternate the 1/2 carries
ab0 b1 clock null null b0 null flop_low
ab1 b0 clock null null b1 null flop_high

* map a carry to 16 (10000), else 15 (01111)
aselinv selq_d sel_n gate_inv
apick1 [a0 sel_n] pick_a gate_and
apick2 [b0 selq_d] pick_b gate_and
acarry [pick_a pick_b] carry_run gate_or
arun [carry_run s4] carry_seq gate_and
astart s1 start gate_inv
afirst [carry_seq start] carry_d gate_or
acarryinv carry_d nocarry_d gate_inv
abridge [carry_d nocarry_d selq_d s4] [carry nocarry selq runq] ratio_out
xr4 carry 0 0 vdd vdd r4 sky130_fd_sc_hd__buf_2
xr3 nocarry 0 0 vdd vdd r3 sky130_fd_sc_hd__buf_2
xr2 nocarry 0 0 vdd vdd r2 sky130_fd_sc_hd__buf_2
xr1 nocarry 0 0 vdd vdd r1 sky130_fd_sc_hd__buf_2
xr0 nocarry 0 0 vdd vdd r0 sky130_fd_sc_hd__buf_2
cw_r4 r4 0 5f   ; 50 um
cw_r3 r3 0 5f   ; 50 um
cw_r2 r2 0 5f   ; 50 um
cw_r1 r1 0 5f   ; 50 um
cw_r0 r0 0 5f   ; 50 um

.options method=trap

* Guess the bias nodes for the operating point
.nodeset v(xbias.start)=0.006 v(xbias.nb)=0.58 v(xbias.pb)=0.56 v(xbias.ns)=0.056
.nodeset v(xbias.ve)=0.8 v(xbias.vr)=0.8 v(xbias.fold)=0.54 v(xbias.og)=0.5
.nodeset v(bias)=0.78 v(itail)=0.78 v(igate)=0.78 v(iamp)=0.78
.options gminsteps=0 itl1=300
.save v(vdd) v(ck) v(xmmd.xretime.ckd) v(div) v(r0) v(r1) v(r2) v(r3) v(r4) v(selq) v(runq) i(vmmd) v(xmmd.m2) v(xmmd.ext)
.tran {tstep} {tstop} 0 {tstep}

.control
set num_threads=1
run
echo "mmd: transient done, counting ck edges per div period"
let vth = v(vdd)[0]/2
let tm = time
let vck = v(ck)
let vdiv = v(div)
let vsel = v(selq)
let vrun = v(runq)
let vckd = v(xmmd.xretime.ckd)
let vm2 = v(xmmd.m2)
let nt = length(tm)

* count ck edges in each div period
let maxper = 200
let tedge = vector(maxper)*0
let count = vector(maxper)*0
let ratio = vector(maxper)*0
let fraction = vector(maxper)*0
let running = vector(maxper)*0
let thigh = vector(maxper)*0
let ndiv = 0
let ckcount = 0
let trise = 0
let tsample = -1
let tmove = -1
let hold_min = 1
let setup_min = 1
let i = 1
while i < nt
  if vck[i-1] < vth
    if vck[i] >= vth
      let ckcount = ckcount + 1
    end
  end

  * time m2's moves against the retiming flop's sampling edges
  if tm[i] > 20n
    if vckd[i-1] < vth and vckd[i] >= vth
      if tmove > 0 and tm[i] - tmove < setup_min
        let setup_min = tm[i] - tmove
      end
      let tmove = -1
      let tsample = tm[i]
    end
    if (vm2[i-1] < vth and vm2[i] >= vth) or (vm2[i-1] >= vth and vm2[i] < vth)
      if tsample > 0 and tm[i] - tsample < hold_min
        let hold_min = tm[i] - tsample
      end
      let tmove = tm[i]
    end
  end

  if vdiv[i-1] < vth
    if vdiv[i] >= vth
      if ndiv < maxper
        let tedge[ndiv] = tm[i]
        let count[ndiv] = ckcount
        let ratio[ndiv] = (v(r4)[i-1] gt vth)*16 + (v(r3)[i-1] gt vth)*8 + (v(r2)[i-1] gt vth)*4 + (v(r1)[i-1] gt vth)*2 + (v(r0)[i-1] gt vth)
        let fraction[ndiv] = vsel[i-1] gt vth
        let running[ndiv] = vrun[i-1] gt vth
      end
      let ndiv = ndiv + 1
      let ckcount = 0
      let trise = tm[i]
    end
  end
  if vdiv[i-1] >= vth
    if vdiv[i] < vth
      if ndiv > 0
        if ndiv <= maxper
          let thigh[ndiv-1] = tm[i] - trise
        end
      end
    end
  end
  let i = i + 1
end
echo "mmd: $&ndiv div edges found"
if ndiv > 0
  let last_edge_ns = tedge[ndiv - 1] * 1e9
  echo "mmd: last div edge at $&last_edge_ns ns"
end

* compare counts with the standing ratio
* Skip the first two periods, at 16, because the chain starts from an unknown state and the
* first ratio of 16 after power-up may come out short.
let errors = 0
let periods = 0
let periods_fifteen = 0
let periods_five_eighths = 0
let periods_half = 0
let count_min = 1000
let count_max = 0
let high_min = 1
let k = 0
while k < ndiv - 1
  if k > 1
    let n = count[k+1]
    let periods = periods + 1
    if n ne ratio[k]
      let errors = errors + 1
      let t = tedge[k]
      let r = ratio[k]
      echo "mmd: period at $&t s counted $&n against ratio $&r"
    end
    if running[k] lt 0.5
      let periods_fifteen = periods_fifteen + 1
    else
      if fraction[k] gt 0.5
        let periods_half = periods_half + 1
      else
        let periods_five_eighths = periods_five_eighths + 1
      end
    end
    if n < count_min
      let count_min = n
    end
    if n > count_max
      let count_max = n
    end
    if thigh[k] < high_min
      let high_min = thigh[k]
    end
  end
  let k = k + 1
end

* Check 5 carries in every 8 periods and 1 in every 2, over the counted periods
* alone (2 to ndiv - 2), so the windows at the end of the run are checked too.
let sequence_errors = 0
let k = 2
while k < ndiv - 1
  if running[k] gt 0.5 and fraction[k] lt 0.5 and k < ndiv - 8
    if fraction[k+7] lt 0.5
      let carries = (ratio[k] eq 16) + (ratio[k+1] eq 16) + (ratio[k+2] eq 16) + (ratio[k+3] eq 16) + (ratio[k+4] eq 16) + (ratio[k+5] eq 16) + (ratio[k+6] eq 16) + (ratio[k+7] eq 16)
      if carries ne 5
        let sequence_errors = sequence_errors + 1
      end
    end
  end
  if fraction[k] gt 0.5 and k < ndiv - 2
    if fraction[k+1] gt 0.5
      let carries = (ratio[k] eq 16) + (ratio[k+1] eq 16)
      if carries ne 1
        let sequence_errors = sequence_errors + 1
      end
    end
  end
  let k = k + 1
end

* Count missing periods as errors, so a short run or a stuck output never reads as a pass.
* Three held periods re-enter the three-cell count, nine 5/8 periods hold every step of its
* sequence, and four 1/2 periods two re-entries.
if periods_fifteen < 3
  let errors = errors + 3 - periods_fifteen
end
if periods_five_eighths < 9
  let errors = errors + 9 - periods_five_eighths
end
if periods_half < 4
  let errors = errors + 4 - periods_half
end
let errors = errors + sequence_errors

* measure clock-to-div and capture delays
let ck_to_div_ns = -1
let capture_ns = -1
let ck_to_mod_ns = -1
meas tran tdiv when v(div)=$&vth rise=10
meas tran tckd when v(xmmd.xretime.ckd)=$&vth rise=LAST to=$&tdiv
meas tran tckdiv when v(ck)=$&vth rise=LAST to=$&tckd
let ck_to_div_ns = (tdiv - tckdiv)*1e9
meas tran tmod when v(xmmd.m2)=$&vth rise=10
meas tran tckmod when v(ck)=$&vth rise=LAST to=$&tmod
let ck_to_mod_ns = (tmod - tckmod)*1e9
meas tran text when v(xmmd.ext)=$&vth cross=6
meas tran tdivext when v(div)=$&vth rise=LAST to=$&text
let capture_ns = (text - tdivext)*1e9

* measure the divider's own power
meas tran immd avg i(vmmd) from=20n
let mmd_mw = -immd*v(vdd)[0]*1e3
let div_high_min_ns = high_min*1e9
let retime_hold_ns = hold_min*1e9
let retime_setup_ns = setup_min*1e9

print errors
print sequence_errors
print periods
print periods_fifteen
print periods_five_eighths
print periods_half
print count_min
print count_max
print div_high_min_ns
print ck_to_div_ns
print ck_to_mod_ns
print retime_hold_ns
print retime_setup_ns
print capture_ns
print mmd_mw
.endc
.end

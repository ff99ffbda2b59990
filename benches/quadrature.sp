* quadrature of the divide-by-2 driven through the tank
.include $ROOT/spice/bias.spice
.include $ROOT/spice/coil.spice
.include $ROOT/spice/cml2cmos.spice
.include $ROOT/spice/inv_chain.spice
.include $ROOT/spice/lane_driver.spice
.include $ROOT/benches/sampler_clock.spice
.options method=trap
.save v(tank_p) v(tank_n) v(i_p) v(i_n) v(q_p) v(q_n)

* bias the blocks, the oscillator legs into diodes of their own
vdd vdd 0 {vdd}
xbias vdd 0 bias itail igate iamp bias
xmtail itail itail 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmgate igate igate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmamp iamp iamp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Tank: the coil and a MIM pair, tuned to the drive below at every corner
* and sample as the loop's bank and varactor tune the oscillator.
.param fdrive=3.15g
.param tank_w=20
.csparam f0={fdrive}
.csparam w_guess={1 / ((2 * 3.14159265 * fdrive)^2 * 1.5n * coil_lscale) / 80f}
xcoil tank_p tank_n coil
xctank1 tank_p tank_n sky130_fd_pr__cap_mim_m3_1 w={tank_w} l=20
xctank2 tank_n tank_p sky130_fd_pr__cap_mim_m3_1 w={tank_w} l=20 ; mirrored, so both sides see the same bottom plate
cw_tank_p tank_p 0 5f ; 50 um wide met5 to divide-by-2
cw_tank_n tank_n 0 5f

* hold the tank's common mode near vdd/2, as the complementary core does
xrcm1 vdd tank_p 0 sky130_fd_pr__res_high_po_0p35 l=20 ; about 20 kOhm a leg, 10 kOhm across the tank's 300 Ohm
xrcm2 tank_p 0 0 sky130_fd_pr__res_high_po_0p35 l=20
xrcm3 vdd tank_n 0 sky130_fd_pr__res_high_po_0p35 l=20
xrcm4 tank_n 0 0 sky130_fd_pr__res_high_po_0p35 l=20

* Drive the tank with a 4 mA sine in place of the oscillator's core, about
* 1.2 V peak across it at tt. A kick at the first crest puts the charge that
* the steady swing holds on the tank at once, because building it up through
* Q takes about 3 ns.
.param idrive=4m
.param qkick={coil_q * idrive / (2 * 3.14159265 * 3.1g)}
idrive tank_n tank_p dc 0 ac 1 sin(0 {idrive} {fdrive})
ikick tank_n tank_p pulse(0 {qkick / 30p} {0.25 / fdrive - 20p} 10p 10p 20p 1)

* divide-by-2 under test
xdiv2 vdd 0 tank_p tank_n i_p i_n q_p q_n bias div2

* MMD converter on I with the first cell's clock gate, dummy on Q
xconv_mmd vdd 0 i_p i_n ck_mmd bias cml2cmos
xconv_dummy vdd 0 q_p q_n dummy_out bias cml2cmos
cw_ck_mmd ck_mmd 0 3f ; 30 um
cw_dummy dummy_out 0 2f ; stub matching the converter to the divider
xmmd_ckn mmd_ckb ck_mmd 0 0 sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmmd_ckp mmd_ckb ck_mmd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* four lanes on the I and Q buses
cw_i_p i_p 0 20f ; 200 um bus along four lanes
cw_i_n i_n 0 20f
cw_q_p q_p 0 20f
cw_q_n q_n 0 20f
xlane0 vdd 0 i_p i_n q_p q_n l0_ph0 l0_ph90 l0_ph180 l0_ph270 bias lane_driver
xlane1 vdd 0 i_p i_n q_p q_n l1_ph0 l1_ph90 l1_ph180 l1_ph270 bias lane_driver
xlane2 vdd 0 i_p i_n q_p q_n l2_ph0 l2_ph90 l2_ph180 l2_ph270 bias lane_driver
xlane3 vdd 0 i_p i_n q_p q_n l3_ph0 l3_ph90 l3_ph180 l3_ph270 bias lane_driver

* sampler clock loads, data inputs at vdd/2
xrd1 vdd data_p 0 sky130_fd_pr__res_high_po_0p35 l=20
xrd2 data_p 0 0 sky130_fd_pr__res_high_po_0p35 l=20
xs0_0 vdd 0 l0_ph0 data_p data_p sampler_clock
xs0_90 vdd 0 l0_ph90 data_p data_p sampler_clock
xs0_180 vdd 0 l0_ph180 data_p data_p sampler_clock
xs0_270 vdd 0 l0_ph270 data_p data_p sampler_clock
xs1_0 vdd 0 l1_ph0 data_p data_p sampler_clock
xs1_90 vdd 0 l1_ph90 data_p data_p sampler_clock
xs1_180 vdd 0 l1_ph180 data_p data_p sampler_clock
xs1_270 vdd 0 l1_ph270 data_p data_p sampler_clock
xs2_0 vdd 0 l2_ph0 data_p data_p sampler_clock
xs2_90 vdd 0 l2_ph90 data_p data_p sampler_clock
xs2_180 vdd 0 l2_ph180 data_p data_p sampler_clock
xs2_270 vdd 0 l2_ph270 data_p data_p sampler_clock
xs3_0 vdd 0 l3_ph0 data_p data_p sampler_clock
xs3_90 vdd 0 l3_ph90 data_p data_p sampler_clock
xs3_180 vdd 0 l3_ph180 data_p data_p sampler_clock
xs3_270 vdd 0 l3_ph270 data_p data_p sampler_clock

* Start the latches off their balanced point, and guess the slave and bias
* nodes so that the first Newton pass converges.
.ic v(i_p)=1.7 v(i_n)=1.5
.nodeset v(q_p)=1.8 v(q_n)=1.4
.nodeset v(xbias.start)=0.006 v(xbias.nb)=0.58 v(xbias.pb)=0.56 v(xbias.ns)=0.056
.nodeset v(xbias.ve)=0.8 v(xbias.vr)=0.8 v(xbias.fold)=0.54 v(xbias.og)=0.5
.nodeset v(bias)=0.78 v(itail)=0.78 v(igate)=0.78 v(iamp)=0.78
.nodeset v(tank_p)=0.9 v(tank_n)=0.9
.options gminsteps=0 itl1=300

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
let f_low = 0.8 * f0
let f_high = 1.25 * f0

* Tune the tank's zero-phase frequency to the drive, since 1/f^2 is nearly
* linear in the MIM width. The first guess puts 2 fF/um2 against the coil's
* 1.5 nH, one step follows, then a secant. Results leave each AC plot as
* strings, because destroying the plot takes its vectors along.
let w0 = w_guess
alterparam tank_w = $&w0
reset
ac lin 131 $&f_low $&f_high
let zph = ph(v(tank_p) - v(tank_n))
let fres = -1
meas ac fres when zph=0 cross=1
if fres < 0
  echo "error: no tank resonance within 0.8 to 1.25 times the drive with w $&w0 um"
  quit 1
end
set f1_hz = "$&fres"
destroy $curplot
let f1 = $f1_hz
let w1 = w0 * (f1 / f0)^2
echo "tank at $&f1 Hz with w $&w0 um"

alterparam tank_w = $&w1
reset
ac lin 131 $&f_low $&f_high
let zph = ph(v(tank_p) - v(tank_n))
let fres = -1
meas ac fres when zph=0 cross=1
if fres < 0
  echo "error: no tank resonance within 0.8 to 1.25 times the drive with w $&w1 um"
  quit 1
end
set f2_hz = "$&fres"
destroy $curplot
let f2 = $f2_hz
let w2 = w1 + (w1 - w0) * (1 / f0^2 - 1 / f2^2) / (1 / f2^2 - 1 / f1^2)
echo "tank at $&f2 Hz with w $&w1 um"

alterparam tank_w = $&w2
reset
ac lin 131 $&f_low $&f_high
let zph = ph(v(tank_p) - v(tank_n))
let fres = -1
meas ac fres when zph=0 cross=1
if fres < 0
  echo "error: no tank resonance within 0.8 to 1.25 times the drive with w $&w2 um"
  quit 1
end
set f3_hz = "$&fres"
destroy $curplot
let f3 = $f3_hz
echo "tank at $&f3 Hz with w $&w2 um"
if abs(f3 / f0 - 1) > 0.003
  echo "error: tank left at $&f3 Hz, $&f0 Hz wanted"
  quit 1
end

* Run the tuned tank and write I and Q for the edge reader. The edges are
* read differentially at the divide-by-2 outputs, so the figure is the
* divider's own and holds no converter offset. 6 ns leaves the reader four
* full output cycles after the 2.5 ns that it skips.
tran 2p 6n
let t_end = time[length(time) - 1]
if t_end < 5.99n
  echo "error: transient stopped at $&t_end s"
  quit 1
end
let vin = v(tank_p) - v(tank_n)
let vi = v(i_p) - v(i_n)
let vq = v(q_p) - v(q_n)
let peak = -1
meas tran peak max vin from=2.5n to=6n
if peak < 0
  echo "error: no tank swing measured"
  quit 1
end
echo "tank swing $&peak V peak, differential"
wrdata quadrature.dat vi vq
.endc
.end

* oscillator settling at held vtune, shared bias step and tuning step
.include $ROOT/benches/oscillator_fixture.spice
.options method=trap

* kick the tank to about its steady swing
ikick tank_p tank_n pulse(0 22m 0 20p 20p 60p 1)

* Pull a small current out of the core's PTAT gate line, which every leg
* shares. The bench reads the line's own move and scales the result to 1 mV.
ishared xbias.pb 0 pwl(0 0 {shared_time} 0 {shared_time + 100p} {shared_step})
.param shared_step=0 shared_time=1

* trim the tail leg for the sensitivity runs
itrim 0 itail {tail_trim}
.param tail_trim=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
set failures = 0
let vsup = @vdd[dc]

* noise at the tail gate and the gate amplifier's output, precharge off
echo "noise at the tail gate and vgate, band 2 at 0.80 V, settle low"
alterparam settle_level=0
reset
alter vbank1 dc = vsup
alter vvt dc = 0.8
alter @vvco[acmag] = 1
noise v(xvco.biasf) vvco dec 10 1k 100meg
setplot noise1
let density = onoise_spectrum
let tail_noise_1k = density[0] * 1e9
let index = 20
let tail_noise_100k = density[index] * 1e9
let index = 30
let tail_noise_1meg = density[index] * 1e9
echo "tail_gate_noise_1khz_nv = $&tail_noise_1k"
echo "tail_gate_noise_100khz_nv = $&tail_noise_100k"
echo "tail_gate_noise_1mhz_nv = $&tail_noise_1meg"
noise v(xvco.vgate) vvco dec 10 1k 100meg
setplot noise3
let density = onoise_spectrum
let gate_noise_1k = density[0] * 1e9
let index = 20
let gate_noise_100k = density[index] * 1e9
let index = 30
let gate_noise_1meg = density[index] * 1e9
echo "vgate_noise_1khz_nv = $&gate_noise_1k"
echo "vgate_noise_100khz_nv = $&gate_noise_100k"
echo "vgate_noise_1mhz_nv = $&gate_noise_1meg"

* vtune's own small-signal capacitance at 1 MHz, without the swing
alter @vvco[acmag] = 0
alter @vvt[acmag] = 1
ac lin 1 1meg 1meg
let cvtune = abs(imag(i(vvt))) / (2 * pi * 1e6) * 1e12
echo "vtune_cap_pf = $&cvtune"
alter @vvt[acmag] = 0
alterparam settle_level=1
save v(tank_p) v(tank_n) v(xbias.pb) v(xvco.biasf) v(xvco.vgate) v(xdiv.biasf) i(vvco)

* tail sensitivity from the leg trimmed by +-1 %
setplot const
let ftrim = vector(2)
let itrim = vector(2)
let gtrim = vector(2)
foreach side 0 1
  if $side = 0
    alterparam tail_trim=0.2u
  else
    alterparam tail_trim=-0.2u
  end
  reset
  alter vbank1 dc = vsup
  alter vvt dc = 0.8
  tran 6.4p 16n
  let vdiff = v(tank_p) - v(tank_n)
  let ta = -1
  let tb = -1
  let isup = 1
  meas tran ta when vdiff=0 rise=10
  meas tran tb when vdiff=0 rise=40
  meas tran isup avg i(vvco) from=$&ta to=$&tb
  if ta < 0 or tb < 0 or isup > 0
    echo "error: tail trim run $side failed"
    let count = $failures + 1
    set failures = $&count
  else
    let ftrim[$side] = 30 / (tb - ta)
    let itrim[$side] = -isup
    let gtrim[$side] = v(xvco.biasf)[length(time) - 1]
  end
  destroy $curplot
end
alterparam tail_trim=0
if $failures > 0
  echo "error: $failures tail trim runs failed"
  quit 1
end
let pct = 100 * (itrim[0] - itrim[1]) / mean(itrim)
let per_pct = (ftrim[0] - ftrim[1]) / 1e6 / pct
let per_mv = (ftrim[0] - ftrim[1]) / 1e6 / ((gtrim[0] - gtrim[1]) * 1e3)
echo "oscillator current moved $&pct % for the two trims"
echo "tail_sensitivity_mhz_per_pct = $&per_pct"
echo "tail_gate_mhz_per_mv = $&per_mv"

* Hold vtune and let the precharge go at 100 ns. Step the shared line at
* 400 ns and vtune by 20 mV at 500 ns, then stop 100 ns later.
echo "band 2 at 0.80 V held, settle low from 100 ns, shared step at 400 ns, vtune step at 500 ns"
alterparam shared_step=50n
alterparam shared_time=400n
alterparam vtune_step=0.02
alterparam step_time=500n
reset
alter vbank1 dc = vsup
alter vvt dc = 0.8
tran 6.4p 600n
if time[length(time) - 1] < 599.9e-9
  echo "error: the held run stopped early"
  quit 1
end
let vdiff = v(tank_p) - v(tank_n)
wrdata settle.dat vdiff v(xbias.pb) v(xvco.biasf) v(xvco.vgate) v(xdiv.biasf) v(tank_p)
.endc
.end

* divide-by-2 on the oscillator, loaded by the lane converters
.include $ROOT/benches/oscillator_fixture.spice
.options method=trap

.control
set num_threads=1
set failures = 0
let vsup = @vdd[dc]
let ratio_worst = 0
let code = 0
let vt = 0
let fout_ghz = 0
let swing_v = 0
let cm_v = 0
let cm_q_v = 0
let duty_pct = 0
let quadrature_deg = 0
let div2_mw = 0

* run the lowest band at 0.4 V, a band near 3.15 GHz and the highest band at vdd - 0.4 V
foreach case 0 1 2
  if $case = 0
    let code = 7
    let vt = 0.4
  end
  if $case = 1
    let code = 2
    let vt = vsup / 2
  end
  if $case = 2
    let code = 0
    let vt = vsup - 0.4
  end
  alter vbank0 dc = vsup * (code % 2)
  alter vbank1 dc = vsup * (floor(code / 2) % 2)
  alter vbank2 dc = vsup * (floor(code / 4) % 2)
  alter vvt dc = vt
  tran 6.4p 14n

  * input and output periods after start-up
  let vdiff = v(tank_p) - v(tank_n)
  let vi = v(i_p) - v(i_n)
  let vq = v(q_p) - v(q_n)
  let ta = -1
  let tb = -1
  let ia = -1
  let ib = -1
  meas tran ta when vdiff=0 rise=10
  meas tran tb when vdiff=0 rise=34
  meas tran ia when vi=0 rise=5
  meas tran ib when vi=0 rise=17
  if ta < 0 or tb < 0 or ia < 0 or ib < 0
    echo "error: no steady division at code $&code, vtune $&vt V"
    let count = $failures + 1
    set failures = $&count
    destroy $curplot
    continue
  end
  let fin = 24 / (tb - ta) / 1e9
  let fout = 12 / (ib - ia) / 1e9

  * count divider edges over the input cycles, since a free-running latch pair still gives a period
  let last = length(time) - 1
  let later = time[1,last]
  let window = (later gt ta) and (later le tb)
  let above_i = vi gt 0
  let rises_i = (above_i[1,last] gt above_i[0,last-1]) * window
  let edges_i = floor(mean(rises_i) * length(rises_i) + 0.5)
  if edges_i <> 12
    echo "error: code $&code, vtune $&vt V: $&edges_i divider edges over 24 input cycles, 12 expected"
    let count = $failures + 1
    set failures = $&count
  end
  let ratio = fout / fin
  if abs(ratio - 0.5) > ratio_worst
    let ratio_worst = abs(ratio - 0.5)
  end
  echo "code $&code, vtune $&vt V: in $&fin GHz, out $&fout GHz"

  * the band near 3.15 GHz gets the full set of figures
  if $case = 1
    let period = (ib - ia) / 12

    * levels of i_p over the twelve output cycles
    let high = -1
    let low = -1
    let mean_i = -1
    let mean_q = -1
    meas tran high max v(i_p) from=$&ia to=$&ib
    meas tran low min v(i_p) from=$&ia to=$&ib
    meas tran mean_i avg v(i_p) from=$&ia to=$&ib
    meas tran mean_q avg v(q_p) from=$&ia to=$&ib

    * duty of I and the skew from each I edge to the next Q edge
    let fi = -1
    let qr = -1
    let qf = -1
    meas tran fi when vi=0 fall=1 from=$&ia
    meas tran qr when vq=0 rise=1 from=$&ia
    meas tran qf when vq=0 fall=1 from=$&fi
    let ipower = 1
    meas tran ipower avg i(vdiv) from=$&ia to=$&ib
    if high < 0 or low < 0 or mean_i < 0 or mean_q < 0 or fi < 0 or qr < 0 or qf < 0 or ipower > 0
      echo "error: a level or edge measure failed"
      let count = $failures + 1
      set failures = $&count
    else
      let fout_ghz = fout
      let swing_v = high - low
      let cm_v = mean_i
      let cm_q_v = mean_q
      let duty_pct = 100 * (fi - ia) / period
      let skew = ((qr - ia) + (qf - fi)) / 2
      let quadrature_deg = 360 * skew / period - 90
      let div2_mw = -ipower * vsup * 1e3
    end
  end
  destroy $curplot
end

if $failures > 0
  echo "error: $failures cases failed, no figures printed"
  quit 1
end
let ratio_ppm = ratio_worst * 2e6
echo "ratio_error_ppm = $&ratio_ppm"
echo "fout_ghz = $&fout_ghz"
echo "swing_v = $&swing_v"
echo "cm_v = $&cm_v"
echo "cm_q_v = $&cm_q_v"
echo "duty_pct = $&duty_pct"
echo "quadrature_deg = $&quadrature_deg"
echo "div2_mw = $&div2_mw"
.endc
.end

* oscillator tuning bands loaded by the divide-by-2
.include $ROOT/benches/oscillator_fixture.spice
.options method=trap
.save v(tank_p) v(tank_n) v(i_p) v(i_n) v(mmd_ck) i(vvco)

* Kick the tank to about its steady swing, so the period can be read from
* the second cycle. A wider .ic tilt overflows the varactor's cosh() in
* source stepping at fast.
ikick tank_p tank_n pulse(0 22m 0 20p 20p 60p 1)

.control
set num_threads=1
set failures = 0

* window and result arrays
let vsup = @vdd[dc]
let vmid = vsup / 2
let half = (vsup - 0.8) / 2
let fgrid = vector(24)
let swing_least = 10
let swing_lock = 10
let power_most = 0
let div2_errors = 0
echo "supply $&vsup V, tuning window 0.4 V to vdd - 0.4 V in three points a band"
echo "code vtune_v freq_ghz" > tuning_curves.dat

* Start every point from its own operating point, because a band step inside
* one run kicks the tail's slow gate filter.
foreach code 0 1 2 3 4 5 6 7
  alter vbank0 dc = vsup * ($code % 2)
  alter vbank1 dc = vsup * (floor($code / 2) % 2)
  alter vbank2 dc = vsup * (floor($code / 4) % 2)
  foreach point 0 1 2
    let vt = 0.4 + $point * half
    alter vvt dc = vt

    * Stop half a cycle after the 8th rising crossing (about 7.5 periods in).
    * Take the period from 0.97 of the next faster band's frequency at the same
    * point, or in the first band from the point below, and rerun to 3.2 ns
    * when that falls short.
    let index = $code * 3 + $point
    let stop_time = 3.2e-9
    if $code > 0
      if fgrid[index - 3] > 0
        let stop_time = 8 / (0.97 * fgrid[index - 3] * 1e9)
      end
    else
      if $point > 0
        if fgrid[index - 1] > 0
          let stop_time = 8 / (fgrid[index - 1] * 1e9)
        end
      end
    end
    tran 6.4p $&stop_time
    let vdiff = v(tank_p) - v(tank_n)
    let last = length(time) - 1
    let above = vdiff gt 0
    let crossings = floor(mean(above[1,last] gt above[0,last-1]) * last + 0.5)
    if crossings < 8 and stop_time < 3.2e-9
      echo "code $code, vtune $&vt V: $&crossings rising crossings by $&stop_time s, rerun to 3.2 ns"
      destroy $curplot
      tran 6.4p 3.2n
      let vdiff = v(tank_p) - v(tank_n)
    end

    * average the period over 6 cycles from the second
    let ta = -1
    let tb = -1
    meas tran ta when vdiff=0 rise=2
    meas tran tb when vdiff=0 rise=8
    if ta < 0 or tb < 0
      echo "error: no steady oscillation at code $code, vtune $&vt V"
      let count = $failures + 1
      set failures = $&count
      destroy $curplot
      continue
    end
    let f = 6 / (tb - ta) / 1e9
    let fgrid[$code * 3 + $point] = f

    * Count the divider and MMD converter rising edges over the same cycles.
    * Sampled sign changes catch glitches that a when-measure would skip.
    let last = length(time) - 1
    let later = time[1,last]
    let window = (later gt ta) and (later le tb)
    let above_i = (v(i_p) - v(i_n)) gt 0
    let rises_i = (above_i[1,last] gt above_i[0,last-1]) * window
    let edges_i = floor(mean(rises_i) * length(rises_i) + 0.5)
    let above_mmd = v(mmd_ck) gt vmid
    let rises_mmd = (above_mmd[1,last] gt above_mmd[0,last-1]) * window
    let edges_mmd = floor(mean(rises_mmd) * length(rises_mmd) + 0.5)
    let miss = abs(edges_i - 3) + abs(edges_mmd - 3)
    if miss > 0
      echo "error: code $code, vtune $&vt V: $&edges_i divider and $&edges_mmd converter edges over 6 tank cycles, 3 expected"
    end
    let div2_errors = div2_errors + miss

    * swing and supply power over the same cycles
    let swing = -1
    let ivco = 1
    meas tran swing max vdiff from=$&ta to=$&tb
    meas tran ivco avg i(vvco) from=$&ta to=$&tb
    if swing < 0 or ivco > 0
      echo "error: swing or power measure failed at code $code"
      let count = $failures + 1
      set failures = $&count
    end
    let pvco = -ivco * vsup * 1e3
    if swing < swing_least
      let swing_least = swing
    end
    if f >= 3.0 and f <= 3.15 and swing < swing_lock
      let swing_lock = swing
    end
    if pvco > power_most
      let power_most = pvco
    end
    echo "code $code vtune $&vt V: $&f GHz, swing $&swing V, $&pvco mW, $&edges_i and $&edges_mmd edges"
    echo "$code $&vt $&f" >> tuning_curves.dat
    destroy $curplot
  end
end

if $failures > 0
  echo "error: $failures points failed, no figures printed"
  quit 1
end

* band edges and window-end gain
let flo = vector(8)
let fhi = vector(8)
let kvco = vector(8)
foreach code 0 1 2 3 4 5 6 7
  let flo[$code] = fgrid[$code * 3]
  let fhi[$code] = fgrid[$code * 3 + 2]
  let kvco[$code] = (fhi[$code] - flo[$code]) / (2 * half) * 1e3
  let lo = flo[$code]
  let hi = fhi[$code]
  echo "f{$code}_lo_ghz = $&lo"
  echo "f{$code}_hi_ghz = $&hi"
end

* least overlap of neighbouring bands, as a share of the narrower span
let overlap_least = 1000
foreach code 0 1 2 3 4 5 6
  let upper = $code
  let lower = $code + 1
  let span = min(fhi[upper] - flo[upper], fhi[lower] - flo[lower])
  let share = 100 * (fhi[lower] - flo[upper]) / span
  if share < overlap_least
    let overlap_least = share
  end
end

* Solve the parabola through a band's three points for each lock target, take
* the band nearest mid-window as the bank search does, and give its local gain.
foreach target 3000 3075 3125 3150
  let ft = $target / 1000
  let best = -1
  let distance = 10
  let vlock = 0
  let klock = 0
  foreach code 0 1 2 3 4 5 6 7
    let f0 = fgrid[$code * 3]
    let f1 = fgrid[$code * 3 + 1]
    let f2 = fgrid[$code * 3 + 2]
    let slope = (f2 - f0) / 2
    let bend = (f2 - 2 * f1 + f0) / 2
    let gap = ft - f1
    let disc = slope * slope + 4 * bend * gap
    if disc > 0 and slope > 0
      let x = 2 * gap / (slope + sqrt(disc))
      if abs(x) <= 1 and abs(x) * half < distance
        let distance = abs(x) * half
        let best = $code
        let vlock = vmid + x * half
        let klock = (slope + 2 * bend * x) / half * 1e3
      end
    end
  end
  if best < 0
    echo "error: no band reaches $target MHz inside the window"
    quit 1
  end
  echo "lock at $target MHz: band $&best, vtune $&vlock V"
  echo "kvco_{$target}_mhz_per_v = $&klock"
end

let fmin = vecmin(flo)
let fmax = vecmax(fhi)
let kvco_min = vecmin(kvco)
let kvco_max = vecmax(kvco)
echo "fmin_ghz = $&fmin"
echo "fmax_ghz = $&fmax"
echo "overlap_pct = $&overlap_least"
echo "kvco_min_mhz_per_v = $&kvco_min"
echo "kvco_max_mhz_per_v = $&kvco_max"
echo "swing_diff_v = $&swing_least"
if swing_lock > 5
  echo "error: no point of any band lies in 3.00 to 3.15 GHz"
  quit 1
end
echo "swing_lock_v = $&swing_lock"
echo "vco_mw = $&power_most"
echo "div2_errors = $&div2_errors"
.endc
.end

* oscillator band reserve from -40 C to 105 C
.include $ROOT/benches/oscillator_fixture.spice
.options method=trap
.save v(tank_p) v(tank_n)

* Kick the tank to about its steady swing, so the period can be read from
* the second cycle. A wider .ic tilt overflows the varactor's cosh() in
* source stepping at fast.
ikick tank_p tank_n pulse(0 22m 0 20p 20p 60p 1)

.control
set num_threads=1
set failures = 0

* window and fit points
let vsup = @vdd[dc]
let vmid = vsup / 2
let half = (vsup - 0.8) / 2
let fcold = vector(24)
let fhot = vector(24)
echo "supply $&vsup V, three tuning points a band at -40 C and 105 C"

* Start every point from its own operating point, because a band step inside
* one run kicks the tail's slow gate filter.
foreach celsius -40 105
  option temp = $celsius
  foreach code 0 1 2 3 4 5 6 7
    alter vbank0 dc = vsup * ($code % 2)
    alter vbank1 dc = vsup * (floor($code / 2) % 2)
    alter vbank2 dc = vsup * (floor($code / 4) % 2)
    foreach point 0 1 2
      let vt = 0.4 + $point * half
      alter vvt dc = vt

      * Stop half a cycle after the 6th rising crossing (about 5.5 periods in).
      * Take the period at 105 C from 0.98 of the same point at -40 C, which
      * runs within 0.6 % of it. At -40 C take 0.97 of the next faster band's
      * frequency, or in the first band the point below. Rerun to 2.4 ns when
      * that falls short.
      let index = $code * 3 + $point
      let stop_time = 2.4e-9
      if $celsius > 0
        if fcold[index] > 0
          let stop_time = 6 / (0.98 * fcold[index] * 1e9)
        end
      else
        if $code > 0
          if fcold[index - 3] > 0
            let stop_time = 6 / (0.97 * fcold[index - 3] * 1e9)
          end
        else
          if $point > 0
            if fcold[index - 1] > 0
              let stop_time = 6 / (fcold[index - 1] * 1e9)
            end
          end
        end
      end
      tran 6.4p $&stop_time
      let vdiff = v(tank_p) - v(tank_n)
      let last = length(time) - 1
      let above = vdiff gt 0
      let crossings = floor(mean(above[1,last] gt above[0,last-1]) * last + 0.5)
      if crossings < 6 and stop_time < 2.4e-9
        echo "$celsius C code $code, vtune $&vt V: $&crossings rising crossings by $&stop_time s, rerun to 2.4 ns"
        destroy $curplot
        tran 6.4p 2.4n
        let vdiff = v(tank_p) - v(tank_n)
      end

      * average the period over 4 cycles from the second
      let ta = -1
      let tb = -1
      meas tran ta when vdiff=0 rise=2
      meas tran tb when vdiff=0 rise=6
      if ta < 0 or tb < 0
        echo "error: no steady oscillation at $celsius C, code $code, vtune $&vt V"
        let count = $failures + 1
        set failures = $&count
      else
        let f = 4 / (tb - ta) / 1e9
        if $celsius < 0
          let fcold[index] = f
        else
          let fhot[index] = f
        end
        echo "$celsius C code $code vtune $&vt V: $&f GHz"
      end
      destroy $curplot
    end
  end
end

if $failures > 0
  echo "error: $failures points failed, no figures printed"
  quit 1
end

* Fit a parabola through the three points of a band and solve it for each
* target. Beyond the window this extrapolates, so a negative reserve is an
* estimate of the shortfall.
let targets = vector(61) * 0.0025 + 3.0
let lockv = vector(16)
let reserve_least = 10
foreach direction 0 1
  let worst = 10
  let worst_target = 0
  let worst_band = 0
  let worst_cal = 0
  let worst_run = 0
  let index = 0
  while index < 61
    let ft = targets[index]
    let index = index + 1

    * lock points in every band at both temperatures
    foreach code 0 1 2 3 4 5 6 7
      foreach side 0 1
        if $direction = $side
          let f0 = fcold[$code * 3]
          let f1 = fcold[$code * 3 + 1]
          let f2 = fcold[$code * 3 + 2]
        else
          let f0 = fhot[$code * 3]
          let f1 = fhot[$code * 3 + 1]
          let f2 = fhot[$code * 3 + 2]
        end
        let slope = (f2 - f0) / 2
        let bend = (f2 - 2 * f1 + f0) / 2
        let gap = ft - f1
        let disc = slope * slope + 4 * bend * gap
        if disc > 0
          let x = 2 * gap / (slope + sqrt(disc))
        else
          let x = gap / slope
        end
        let lockv[$code * 2 + $side] = vmid + x * half
      end
    end

    * band nearest mid window at the calibration temperature
    let best = 0
    let distance = 10
    foreach code 0 1 2 3 4 5 6 7
      let offset = abs(lockv[$code * 2] - vmid)
      if offset < distance
        let distance = offset
        let best = $code
      end
    end

    * the same band at the other temperature
    let vcal = lockv[best * 2]
    let vrun = lockv[best * 2 + 1]
    let reserve = vrun - 0.4
    if vsup - 0.4 - vrun < reserve
      let reserve = vsup - 0.4 - vrun
    end
    if reserve < reserve_least
      let reserve_least = reserve
    end
    if reserve < worst
      let worst = reserve
      let worst_target = ft * 1e3
      let worst_band = best
      let worst_cal = vcal
      let worst_run = vrun
    end
  end
  let worst_mv = worst * 1e3
  if $direction = 0
    echo "worst $&worst_target MHz, band $&worst_band chosen at -40 C with $&worst_cal V, $&worst_run V at 105 C, reserve $&worst_mv mV"
  else
    echo "worst $&worst_target MHz, band $&worst_band chosen at 105 C with $&worst_cal V, $&worst_run V at -40 C, reserve $&worst_mv mV"
  end
end

let reserve_mv = reserve_least * 1e3
echo "reserve_mv = $&reserve_mv"
.endc
.end

* oscillator start-up drift and held tuning step
.include $ROOT/benches/oscillator_fixture.spice
.options method=trap
.save v(tank_p) v(tank_n) v(bias) v(xvco.biasf) v(xvco.vgate) v(vtune)

* kick the tank to about its steady swing
ikick tank_p tank_n pulse(0 22m 0 20p 20p 60p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
let vsup = @vdd[dc]

* hold band 2 at 0.80 V for 2 us
echo "band 2, vtune held at 0.80 V for 2 us"
alter vbank1 dc = vsup
alter vvt dc = 0.8
tran 6.4p 2u
if time[length(time) - 1] < 1.999e-6
  echo "error: the held run stopped early"
  quit 1
end
let vdiff = v(tank_p) - v(tank_n)
wrdata review_held.dat vdiff v(xvco.biasf) v(xvco.vgate) v(bias)
destroy $curplot

* step vtune by 20 mV at 250 ns and hold it to 700 ns
echo "band 2, vtune 0.80 V stepped by 20 mV at 250 ns"
alterparam vtune_step=0.02
alterparam step_time=250n
reset
alter vbank1 dc = vsup
alter vvt dc = 0.8
tran 6.4p 700n
if time[length(time) - 1] < 0.699e-6
  echo "error: the step run stopped early"
  quit 1
end
let vdiff = v(tank_p) - v(tank_n)
wrdata review_step.dat vdiff v(vtune)
.endc
.end

* pump forcing vtune on its filter

vforce vdd_force 0 {vdd}

* step the force code, released for the first 0.5 us
vf0 f0_src 0 pwl(0 0 0.5u 0 0.5001u {vdd} 2.5u {vdd} 2.5001u 0 4.5u 0 4.5001u {vdd})
vf1 f1_src 0 pwl(0 0 2.5u 0 2.5001u {vdd})
xlf0 vdd_logic f0_src f0 level_in
xlf1 vdd_logic f1_src f1 level_in

* force a pump on its filter
xforce vdd_force 0 low high low high vtune_f icp0 icp1 icp2 bal0 bal1 bal2 bal3 bal4 bal5 f0 f1 bias cp
xfilter_f vtune_f 0 loop_filter

.save v(vtune_f)

.control
set num_threads=1
set failures = 0

* step the force code from vtune at 0.4 V
tran 5n 6.5u 0 5n
let force_mid_v = -1
let force_lo_v = -1
let force_hi_v = -1
meas tran force_mid_v find v(vtune_f) at=2.45u
meas tran force_lo_v find v(vtune_f) at=4.45u
meas tran force_hi_v find v(vtune_f) at=6.45u
if force_mid_v < 0 or force_lo_v < 0 or force_hi_v < 0
  set failures = 1
  echo "error: the forced voltages were not measured"
end
let settle_to = force_mid_v - 0.01
let force_cross = -1
meas tran force_cross when v(vtune_f)=settle_to rise=1 from=0.5u
if force_cross < 0
  set failures = 1
  echo "error: vtune never came within 10 mV of the forced voltage"
end
let force_settle_ns = (force_cross - 0.5e-6) * 1e9
echo "force_settle_ns = $&force_settle_ns"
echo "pump_failures = $failures"
.endc

.ic v(vtune_f)=0.4

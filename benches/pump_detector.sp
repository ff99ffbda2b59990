* pump charge through the detector

vdet vdd_det 0 {vdd}
vdpump vdd_dpump 0 {vdd}

* Drive a pump from the detector, div late by the listed error
* (0, 0, -60, -20, -5, 0, 5, 20, 60 ps). Both inputs carry the same wire, because
* unequal loads on the two buffers would shift the detector's zero.
vref ref_src 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
vdiv div_src 0 pwl(0 0
+ 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0
+ 12n 0 12.1n {vdd} 17n {vdd} 17.1n 0
+ 21.94n 0 22.04n {vdd} 26.94n {vdd} 27.04n 0
+ 31.98n 0 32.08n {vdd} 36.98n {vdd} 37.08n 0
+ 41.995n 0 42.095n {vdd} 46.995n {vdd} 47.095n 0
+ 52n 0 52.1n {vdd} 57n {vdd} 57.1n 0
+ 62.005n 0 62.105n {vdd} 67.005n {vdd} 67.105n 0
+ 72.02n 0 72.12n {vdd} 77.02n {vdd} 77.12n 0
+ 82.06n 0 82.16n {vdd} 87.06n {vdd} 87.16n 0)
xbref ref_src 0 0 vdd_logic vdd_logic ref sky130_fd_sc_hd__clkbuf_4
xbdiv div_src 0 0 vdd_logic vdd_logic div sky130_fd_sc_hd__clkbuf_4
cw_ref ref 0 10f ; 100 um to detector, sampler
cw_div div 0 10f ; 100 um to detector, sampler
xpfd vdd_det 0 ref div pup pupb pdn pdnb pfd
vtd vtune_d 0 {vdd/2}
xpfdpump vdd_dpump 0 pup pupb pdn pdnb vtune_d icp0 icp1 icp2 bal0 bal1 bal2 bal3 bal4 bal5 low low bias cp

.save i(vtd) v(pup) v(pdn) v(vdd_logic)

.control
set num_threads=1
set failures = 0

* run the detector into its pump, cycle 1 aligned
tran 5p 88n 0 5p
let half = v(vdd_logic)[0] / 2
let up_width = -1
let dn_width = -1
meas tran up_width trig v(pup) val=$&half rise=2 targ v(pup) val=$&half fall=2
meas tran dn_width trig v(pdn) val=$&half rise=2 targ v(pdn) val=$&half fall=2
if up_width <= 0 or dn_width <= 0
  set failures = 1
  echo "error: the detector's reset pulse was not measured"
end
let reset_ps = (up_width + dn_width) / 2 * 1e12
echo "reset_ps = $&reset_ps"
let cycle = 1
foreach error n60 n20 n5 0 5 20 60
  let cycle = cycle + 1
  let from = cycle * 10n - 2n
  let to = from + 10n
  let charge = 1
  meas tran charge integ i(vtd) from=$&from to=$&to
  if charge = 1
    set failures = 1
    echo "error: no detector charge at error $error"
  end
  let fc = charge * 1e15
  echo "detector_charge_fc_$error = $&fc"
end
echo "pump_failures = $failures"
.endc

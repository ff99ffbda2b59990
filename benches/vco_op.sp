* oscillator operating points over every band and window end
.include $ROOT/benches/oscillator_fixture.spice

.control
set num_threads=1
set failures = 0
let vsup = @vdd[dc]
let half = (vsup - 0.8) / 2

* Solve each band at both window ends and mid-window, as the first point of
* a transient so that the fixture's initial conditions apply.
setplot const
let offset_mv = 0
let biasf = 0
foreach code 0 1 2 3 4 5 6 7
  alter vbank0 dc = vsup * ($code % 2)
  alter vbank1 dc = vsup * (floor($code / 2) % 2)
  alter vbank2 dc = vsup * (floor($code / 4) % 2)
  foreach point 0 1 2
    let vt = 0.4 + $point * half
    alter vvt dc = vt
    tran 0.1p 0.2p
    if length(v(xvco.vgate)) < 1
      echo "error: no operating point at code $code, vtune $&vt V"
      let count = $failures + 1
      set failures = $&count
    else
      let vgate = v(xvco.vgate)[0]
      let biasf = v(xvco.biasf)[0]
      let offset_mv = (v(xvco.vgate)[0] - v(xvco.vref)[0]) * 1e3
      echo "code $code vtune $&vt V: vgate $&vgate V, tail gate $&biasf V"
      destroy $curplot
    end
  end
end
echo "op_failures = $failures"
echo "gate_offset_mv = $&offset_mv"
echo "tail_gate_v = $&biasf"
.endc
.end

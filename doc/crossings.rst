Crossings
=========

The specification's ranges allow process, supply, temperature and the passives to
combine in ways that the three signoff corners do not hold. Each block's shortest bench
was run once at four such crossings, outside CI. ``benches/crossings.toml`` holds them,
and ``make corners`` runs it whole.

.. list-table::
   :header-rows: 1
   :widths: 24 14 12 14 18 18

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
     - Coil
   * - slow_cold
     - ss
     - 1.71 V
     - -40 C
     - high
     - L x 1.03, Q 9
   * - fast_hot_low
     - ff
     - 1.71 V
     - 105 C
     - low
     - L x 0.97, Q 11
   * - slow_passives_low
     - ss
     - 1.71 V
     - 105 C
     - low
     - L x 0.97, Q 11
   * - fast_passives_high
     - ff
     - 1.89 V
     - -40 C
     - high
     - L x 1.03, Q 9

You can run one bench at one crossing with ``signoff sim benches/crossings.toml BENCH
--corner CROSSING``. The crossings are not signoff corners, so their figures are read
against the specification's rows and the project's own rows of the same figure names.
Every figure here is from a schematic simulation. Each entry is the run of its row's
bench at its column's crossing.

The lane, bbpd, pfd, dtc, div2, vco and pump benches were run once more after the
bias block gained the oscillator's own legs, the pump its 5-bit balance and the
oscillator its precharge. The mmd entries are from the mmd bench as it stands, with the
kit's standard cells simulated from their extracted layouts. The other entries were run
with the kit's plain netlists and the MMD's earlier retiming, and were not run again. The bbpd bench now makes ref_dly with the DTC and div with the MMD's output
stage, and the lane bench takes its bias from the bias block and its I and Q from the
divide-by-2. The model rows are from the earlier round and were not run again.

Transistors against temperature
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - Bench
     - slow_cold
     - fast_hot_low
   * - lane
     - delay 280.7 ps, duty 51.09 %, rise 51.9 ps, spacing within 0.53 deg, 2.15 mW, MMD
       converter duty 48.6 % at 1.75 GHz, divider swing 0.85 V
     - delay 217.7 ps, duty 51.47 %, rise 47.0 ps, spacing within 0.14 deg, 2.62 mW, MMD
       converter duty 51.0 % at 1.75 GHz, divider swing 0.64 V
   * - bbpd
     - offset +0.84 ps, inputs rising in 46.8 and 51.4 ps
     - offset +1.53 ps, inputs rising in 40.4 and 41.9 ps
   * - pfd
     - reset pulse 237.3 to 237.9 ps
     - reset pulse 193.6 to 194.6 ps
   * - mmd
     - no period off the ratio, retiming hold 0.237 ns and setup 0.218 ns, 0.56 mW
     - not measured: ngspice found no operating point in 40 CPU-minutes
   * - dtc
     - range 984.3 ps, 3.86 ps a code, monotonic, 0.36 mW
     - range 793.8 ps, 3.11 ps a code, monotonic, 0.41 mW
   * - vco
     - 2.661 to 3.291 GHz, overlap 54.7 %
     - 2.896 to 3.513 GHz, overlap 69.8 %
   * - pump
     - mismatch -1.18 to -0.26 %, balance 14.17 ps up and 15.09 ps down in steps of at
       most 0.947 ps
     - mismatch -0.64 to +2.69 %, balance 14.01 ps up and 14.94 ps down in steps of at
       most 0.934 ps
   * - div2
     - divides 2.662 to 3.291 GHz by two, swing 0.89 V, duty 49.99 %, quadrature
       +0.05 deg and 8.13 mW at 3.047 GHz
     - divides 2.897 to 3.519 GHz by two, swing 0.64 V, duty 50.03 %, quadrature
       +0.08 deg and 8.16 mW at 3.258 GHz

Passives against transistors
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - Bench
     - slow_passives_low
     - fast_passives_high
   * - lane
     - delay 261.6 ps, duty 52.03 %, rise 57.0 ps, spacing within 0.15 deg, 2.60 mW, MMD
       converter duty 52.8 % at 1.75 GHz, divider swing 0.64 V
     - delay 198.4 ps, duty 51.55 %, rise 36.3 ps, spacing within 0.01 deg, 2.65 mW, MMD
       converter duty 50.5 % at 1.75 GHz, divider swing 0.76 V
   * - bbpd
     - offset +0.75 ps, inputs rising in 46.5 and 51.3 ps
     - offset +0.49 ps, inputs rising in 33.7 and 34.9 ps
   * - pfd
     - reset pulse 234.0 to 235.5 ps
     - reset pulse 195.0 to 195.3 ps
   * - mmd
     - no period off the ratio, retiming hold 0.245 ns and setup 0.244 ns, 0.59 mW
     - no period off the ratio, retiming hold 0.148 ns and setup 0.346 ns, 0.69 mW
   * - dtc
     - range 741.3 ps, 2.91 ps a code, monotonic, 0.39 mW
     - range 1092.8 ps, 4.29 ps a code, monotonic, 0.46 mW
   * - vco
     - 2.991 to 3.615 GHz, overlap 60.0 %
     - 2.603 to 3.181 GHz, overlap 53.6 %
   * - pump
     - mismatch -1.92 to +1.63 %, balance 13.71 ps up and 14.62 ps down in steps of at
       most 0.915 ps
     - mismatch -0.79 to +0.87 %, balance 14.68 ps up and 15.65 ps down in steps of at
       most 0.979 ps
   * - div2
     - divides 2.993 to 3.616 GHz by two, swing 0.69 V, duty 49.99 %, quadrature
       +0.01 deg and 8.51 mW at 3.393 GHz
     - divides 2.604 to 3.205 GHz by two, swing 0.76 V, duty 50.13 %, quadrature
       +0.24 deg and 7.98 mW at 2.918 GHz

Reading the tables
------------------

The lane bench drives the divide-by-2 with a 3.15 GHz sine through half the tank's
parallel resistance a side, loads I and Q with four lane drivers, the MMD converter and
its dummy on the top's wires, and loads the lane under test with samplers. Its delay,
duty and rise time are the worst of the four phases, which differ by less than 0.6 ps,
0.02 % and 0.1 ps. The spacing is the largest error of the 90, 180 and 270 deg phases
from nominal and includes the divider's own quadrature error. It is simulated without
mismatch, so it leaves out the converters' and inverter chains' own spread. The lane's power is read
from its own supply. A second run with the tank at 3.5 GHz gives the MMD converter's duty
at 1.75 GHz. The bbpd offset is the skew of div against ref_dly, both at half the supply,
where the decision turns from early to late in a sweep of 1 ps a cycle. The rise times
are from 20 to 80 %, ref_dly first.

The mmd bench drives the extracted divide-by-2 at 3.5 GHz and clocks the MMD at 1.75 GHz
through its converter. It holds ratio 15 for three periods, then runs the 5/8 and 1/2
sequences, and counts every period against its ratio. The retiming hold and setup are the
shortest times from the retiming flop's sampling edge to the next move of m2, the
modulus signal out of the third cell, and from a move of m2 to the next sampling edge.

The div2 bench runs the oscillator's band 7 at 0.4 V, band 2 at mid-supply and band 0 at
vdd - 0.4 V, and counts the divider's edges at each point. Its swing (single-ended, on
``i_p``), duty, quadrature and power are taken in band 2.

The first bbpd run at slow_cold printed no figures. At -40 C the DTC delays ref_dly's
falling edge by about 1.9 ns, so the read of the last cycle, 2 ns after that edge, fell
after the end of the 226 ns run. The run now lasts 230 ns, and the figures above are
from the run after that change.

The dtc bench first stopped at once, because its deck still instantiated the bias block
with its old single output. The deck now loads the three new legs, and the dtc figures
above come from the runs after that change.

Two figures miss the project's own pump rows. The pump's mismatch reaches +2.69 % at
fast_hot_low against its 2 %, and its balance reaches 13.71 to 14.68 ps upward against
15 ps at every crossing, as it does at the signoff corners. The oscillator's highest edge
at fast_passives_high (3.181 GHz) keeps 1.0 % over 3.15 GHz and its lowest edge at
slow_passives_low (2.991 GHz) keeps 0.3 % under 3.00 GHz, less than the 2 % kept at the
signoff corners. Every other figure meets the rows of its name. The bbpd offset is inside its 2 ps, and
the detector's reset pulse lies between 193.6 and 237.9 ps. No row holds the lane and
div2 figures, which are recorded without a verdict. The runs took 25 to 270 CPU-seconds
each, and 36 CPU-minutes in all.

Earlier round
-------------

The model rows are from the first round, before the bias block's own legs and the
pump's 5-bit balance, and were not run again.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Bench
     - slow_cold
     - fast_hot_low
     - slow_passives_low
     - fast_passives_high
   * - model
     - bandwidth 1.73 to 2.09 MHz, Icp x R 2.93 % low, trim codes 3 to 4
     - bandwidth 1.79 to 2.35 MHz, Icp x R 0.11 % low, trim codes 2 to 3
     - not run
     - not run

The model rows came from the model bench run with ``--at`` on the slow and fast corners,
because ``benches/crossings.toml`` does not hold that bench and the passives cannot be
set with ``--at``. In that round the oscillator's lowest edge at slow_passives_low
(2.991 GHz against 3.00 GHz) and its highest edge at fast_passives_high (3.160 GHz
against 3.15 GHz) were the closest to their rows.

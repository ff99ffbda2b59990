Crossings
=========

The specification's ranges allow process, supply and temperature to combine in ways
that the three signoff corners do not hold. Each block's shortest bench was run once
at two crossings, outside CI, with ``signoff sim ... --corner slow --at temp=-40``
(slow and cold) and ``--corner fast --at temp=105,vdd=1.71`` (fast and hot at the low
supply). ``benches/crossings.toml`` holds these crossings and the two where the
passives run against the transistors, and ``make corners`` runs it. Every figure here
is from a schematic simulation.

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Bench
     - Slow, -40 C
     - Fast, 105 C, 1.71 V
   * - vco
     - 2.650 to 3.281 GHz, overlap 53.9 %, no divider edge missed
     - 2.894 to 3.509 GHz, overlap 69.4 %, no divider edge missed
   * - mmd
     - no period off the ratio sequence
     - no period off the ratio sequence
   * - dtc
     - range 984 ps
     - range 794 ps
   * - pfd
     - reset pulse 294 to 305 ps, above the 250 ps of the own row (listed)
     - reset pulse 159 to 169 ps
   * - bbpd
     - offset -1.25 ps
     - offset +0.21 ps
   * - model
     - bandwidth 1.73 to 2.09 MHz, Icp x R 2.93 % low, trim codes 3 to 4
     - bandwidth 1.79 to 2.35 MHz, Icp x R 0.11 % low, trim codes 2 to 3
   * - pump
     - 81 uA at code 0 and 324 uA at code 7, top code within 1.44 % over the window
     - 101 uA at code 0 and 416 uA at code 7, top code 4.84 % low at a window end

The model rows come from the model bench run with ``--at`` on the slow and fast
corners, so they use those corners' coil parameters, and they are from the trim of
0.4 + 0.2 c. The DTC runs at the crossings used the sampler's earlier netlist as their
load.

The pump bench also ran where the passives run against the transistors. With slow
transistors and low passives at 1.71 V and 105 C it gives 104 and 425 uA at codes 0 and
7, and the top code loses 7.64 % at a window end. With fast transistors and high passives
at 1.89 V and -40 C it gives 81 and 332 uA, within 1.67 %. No corner's lock point uses
code 7, and the lock points lie between 0.67 and 1.04 V. The other benches at those two
crossings, and the lane bench at any crossing, are not run yet.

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
     - bandwidth 1.81 to 1.90 MHz, Icp x R 1.83 % low, trim code 3
     - bandwidth 1.75 to 2.09 MHz, Icp x R 1.07 % low, trim codes 1 to 2

The DTC runs at the crossings used the sampler's earlier netlist as their load, and the
model runs used the trim rule before it moved to the half window. The crossings with
the passives against the transistors, and the lane and pump benches at any crossing,
are not run yet.

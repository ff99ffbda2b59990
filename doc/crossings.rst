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
--corner CROSSING``. The first runs at slow_cold and fast_hot_low were made with
``--corner slow --at temp=-40`` and ``--corner fast --at temp=105,vdd=1.71``, which give
the same settings. The crossings are not signoff corners, so their figures were held by
reading against the specification's rows and the project's own rows of the same figure
names. Every figure here is from a schematic simulation. Each entry is the run of its
row's bench at its column's crossing.

Transistors against temperature
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - Bench
     - slow_cold
     - fast_hot_low
   * - vco
     - 2.650 to 3.281 GHz, overlap 53.9 %, no divider edge missed
     - 2.894 to 3.509 GHz, overlap 69.4 %, no divider edge missed
   * - div2
     - divides 2.656 to 3.277 GHz by two, swing 0.91 V, duty 49.99 %, quadrature
       +0.10 deg and 8.14 mW at 3.035 GHz
     - divides 2.892 to 3.508 GHz by two, swing 0.65 V, duty 49.99 %, quadrature
       +0.06 deg and 8.16 mW at 3.251 GHz
   * - lane
     - delay 280 ps, duty 50.25 %, rise 52 ps, spacing within 0.18 deg, 2.21 mW, MMD
       converter duty 47.9 %
     - delay 229 ps, duty 51.43 %, rise 47 ps, spacing within 0.11 deg, 2.48 mW, MMD
       converter duty 51.1 %
   * - mmd
     - no period off the ratio sequence
     - no period off the ratio sequence
   * - dtc
     - range 984 ps
     - range 794 ps
   * - pfd
     - reset pulse 227 to 239 ps
     - reset pulse 185 to 195 ps
   * - bbpd
     - offset -1.25 ps
     - offset +0.21 ps
   * - model
     - bandwidth 1.73 to 2.09 MHz, Icp x R 2.93 % low, trim codes 3 to 4
     - bandwidth 1.79 to 2.35 MHz, Icp x R 0.11 % low, trim codes 2 to 3
   * - pump
     - 81 uA at code 0 and 324 uA at code 7, top code within 1.44 % over the window
     - 101 uA at code 0 and 416 uA at code 7, top code 4.84 % low at a window end

Passives against transistors
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - Bench
     - slow_passives_low
     - fast_passives_high
   * - vco
     - 2.991 to 3.610 GHz, overlap 58.6 %, no divider edge missed
     - 2.592 to 3.160 GHz, overlap 52.7 %, no divider edge missed
   * - div2
     - divides 2.991 to 3.610 GHz by two, swing 0.70 V, duty 49.99 %, quadrature
       +0.04 deg and 8.54 mW at 3.388 GHz
     - divides 2.592 to 3.161 GHz by two, swing 0.79 V, duty 50.00 %, quadrature
       +0.03 deg and 7.98 mW at 2.894 GHz
   * - lane
     - delay 280 ps, duty 52.05 %, rise 57 ps, spacing within 0.11 deg, 2.37 mW, MMD
       converter duty 53.1 %
     - delay 204 ps, duty 50.23 %, rise 36 ps, spacing within 0.15 deg, 2.72 mW, MMD
       converter duty 49.2 %
   * - mmd
     - no period off the ratio sequence
     - no period off the ratio sequence
   * - dtc
     - range 741 ps, monotonic
     - range 1093 ps, monotonic
   * - pfd
     - reset pulse 226 to 237 ps
     - reset pulse 189 to 196 ps
   * - bbpd
     - offset -0.55 ps
     - offset -0.03 ps
   * - pump
     - 104 uA at code 0 and 425 uA at code 7, top code 7.64 % low at a window end
     - 81 uA at code 0 and 332 uA at code 7, top code within 1.67 % over the window

Reading the tables
------------------

The div2 bench runs the oscillator's band 7 at 0.4 V, band 2 at mid-supply and band 0 at
vdd - 0.4 V, and counts the divider's edges at each point. Its swing (single-ended, on
``i_p``), duty, quadrature and power are taken in band 2. The lane bench drives one
lane's four converters and inverter chains at 1.575 GHz, each phase loaded by a sampler,
and one MMD converter at 1.75 GHz into a divider cell. Its delay, duty and rise time are
the worst of the four phases, which differ by less than 0.3 ps, 0.01 % and 0.02 ps. The
spacing is the largest error of the 90, 180 and 270 deg phases from nominal, and the
power is read from the lane's supply alone.

The model rows come from the model bench run with ``--at`` on the slow and fast
corners, so they use those corners' coil parameters, and they are from the trim of
0.4 + 0.2 c. The DTC runs at slow_cold and fast_hot_low used the sampler's earlier
netlist as their load, and those at the two passives crossings the present one. No
corner's lock point uses pump code 7, and the lock points lie between 0.67 and 1.04 V.

Every bench in ``benches/crossings.toml`` has now run at all four crossings. The model
bench has run at slow_cold and fast_hot_low only, because ``benches/crossings.toml``
does not hold it and the passives cannot be set with ``--at``. Every figure meets the
rows of its name. The detector's reset pulse at slow_cold was 294 to 305 ps before its
reset inverter was changed (see the design failures), and the pfd rows above are from
the changed detector at all four crossings. The closest are the oscillator's lowest edge at slow_passives_low
(2.991 GHz against 3.00 GHz), its highest edge at fast_passives_high (3.160 GHz against
3.15 GHz) and the DTC range at slow_passives_low (741 ps against 700 ps). No row holds
the div2 and lane figures, which are recorded without a verdict. The lane and div2 runs
at all four crossings and the vco, mmd, dtc, pfd and bbpd runs at the passives crossings
took 47 to 229 CPU-seconds each, and 27 CPU-minutes in all.

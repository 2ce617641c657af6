.. ---------------------------------------------------------------------------
.. crossings.rst    shortest benches at the crossings of the ranges
.. ---------------------------------------------------------------------------

=======================
Ambrel crossing corners
=======================

1 Runs
======

``make crossings`` runs each block's shortest benches once, with nominal
devices, at four corners that the specification's ranges allow but the
locked corners do not take: slow and cold at high VDD33 and low VDD12, fast
and hot at low VDD33, and passives against transistors both ways. The
corners are defined in ``benches/outside.toml``, which includes the sign-off
configuration, so the bias generator and both stages are simulated as drawn
and extracted and the ladder and shifters as schematics.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - passives
     - VDD33
     - VDD12
     - temperature
   * - x_slow_cold_hv
     - ss
     - wcs
     - 3.6 V
     - 1.08 V
     - -20 C
   * - x_fast_hot_lv
     - ff
     - bcs
     - 3.0 V
     - 1.32 V
     - 85 C
   * - x_ff_wcs
     - ff
     - wcs
     - 3.3 V
     - 1.2 V
     - 27 C
   * - x_ss_bcs
     - ss
     - bcs
     - 3.3 V
     - 1.2 V
     - 27 C

2 Results
=========

Every row that these benches print is met at every crossing, so no block was
mended and no case became a row of its own. The run recorded here was made
after the supply-tracking capacitors were added to the bias generator. The
table below gives the figures nearest their limits.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - x_slow_cold_hv
     - x_fast_hot_lv
     - x_ff_wcs
     - x_ss_bcs
   * - enable with VDD12 absent
     - at most 10 %
     - 0.009 %
     - 0.002 %
     - 0.006 %
     - 0.012 %
   * - inverted enable, same run
     - at least 90 %
     - 99.78 %
     - 99.96 %
     - 99.86 %
     - 99.74 %
   * - bias start-up
     - at most 20 us
     - 10.1 us
     - 6.1 us
     - 7.2 us
     - 6.6 us
   * - reference current
     - at least 1 uA
     - 1.44 uA
     - 4.51 uA
     - 1.84 uA
     - 3.35 uA
   * - follower into 10 pF
     - at least 55 deg
     - 78.7 deg
     - 68.7 deg
     - 78.1 deg
     - 70.7 deg
   * - loop at -10
     - at least 55 deg
     - 81.7 deg
     - 79.4 deg
     - 81.6 deg
     - 79.8 deg
   * - loop at -40
     - at least 55 deg
     - 84.5 deg
     - 83.6 deg
     - 84.6 deg
     - 83.7 deg
   * - gain error at -10, nominal
     - at most 5 %
     - 3.92 %
     - 3.99 %
     - 3.06 %
     - 2.20 %
   * - gain error at -40, nominal
     - at most 5 %
     - 3.86 %
     - 4.10 %
     - 3.00 %
     - 2.30 %
   * - start-up
     - at most 50 us
     - 32.7 us
     - 15.6 us
     - 29.4 us
     - 17.1 us
   * - right-leg loop, worst case
     - at least 45 deg
     - 64.2 deg
     - 50.8 deg
     - 63.4 deg
     - 52.8 deg
   * - follower into 230 pF
     - at least 45 deg
     - 67.9 deg
     - 55.0 deg
     - 67.4 deg
     - 56.8 deg

The gain error at the crossings stays inside the locked corners' spread,
because rhigh is set by its passive corner and temperature alone. The
fast-and-hot crossing at 3.0 V keeps the right-leg margin of fast_hot, as
the loop's crossover follows GBW, which the bias sets from rhigh.

3 Limit and lead-off flag
=========================

``make crossings`` now also runs the limit, loff and deglitch benches at
the four crossings. That part was started once on an earlier state of the
limit cell and stopped when the cell changed (the seventh review round); it
has not been run on the cells as they now are, so no figure is recorded
here. The figures above were recorded before the limit and the lead-off
flag were added, and were not run again.

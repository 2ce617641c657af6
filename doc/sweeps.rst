.. ---------------------------------------------------------------------------
.. sweeps.rst    SUM capacitance sweep and mirror pole probe
.. ---------------------------------------------------------------------------

=============
Ambrel sweeps
=============

1 Capacitance at SUM
====================

``make inn-sweep`` adds a capacitor from SUM to VSS in the loop bench at gain
-10, where the pole of C(SUM) against Rin and R1 falls nearest crossover, and
repeats the run with Clead shrunk to nothing. The bias generator and both
stages are simulated as drawn and extracted, so the pair's 3.5 pF and the
drawn input wiring are already in every case. The table below gives the
loop's phase margin.

.. list-table::
   :header-rows: 1

   * - corner
     - Clead
     - added 0 pF
     - added 2 pF
     - added 4 pF
   * - typ
     - 0.6 pF
     - 80.9 deg
     - 78.7 deg
     - 76.6 deg
   * - typ
     - none
     - 73.3 deg
     - 71.2 deg
     - 69.1 deg
   * - slow_cold
     - 0.6 pF
     - 81.9 deg
     - 80.0 deg
     - 78.1 deg
   * - slow_cold
     - none
     - 74.4 deg
     - 72.5 deg
     - 70.6 deg
   * - fast_hot
     - 0.6 pF
     - 79.2 deg
     - 76.7 deg
     - 74.3 deg
   * - fast_hot
     - none
     - 71.6 deg
     - 69.1 deg
     - 66.8 deg

Clead is worth about 7.5 degrees, and each added picofarad costs about
1.2 degrees. With GBW lowered for the right-leg loop the -10 loop keeps more
than 10 degrees over its 55-degree row even without Clead and with 4 pF
added, so the unextracted SUM route, estimated at 30 fF, cannot move the row.

2 Mirror pole
=============

The stage probes, which run inside the follower bench and alone in the
stages bench, hold stage 1 between sources: D2 on a source at the voltage
where the stage passes no current, INN at mid-rail and INP driven. Its transconductance falls from gm1 to gm1/2 through the mirror's
pole-zero pair, and the pole is where it reads 0.79 of its low-frequency
value. The table below gives the stages bench of ``signoff run
signoff/ambrel_stage1.toml``, with stage 1 drawn and extracted, against GBW
from gm1 and the capacitance that the stage 2 probe reads at D2.

.. list-table::
   :header-rows: 1

   * - corner
     - gm1
     - mirror pole
     - GBW
     - pole over GBW
   * - typ
     - 143 uS
     - 1.78 MHz
     - 0.44 MHz
     - 4.0
   * - slow_cold
     - 105 uS
     - 1.39 MHz
     - 0.29 MHz
     - 4.7
   * - fast_hot
     - 211 uS
     - 2.36 MHz
     - 0.72 MHz
     - 3.3

The pole stays above 3 GBW at every corner, as the plan budgets. The stage 1
configuration holds it as the row mirror_pole, the pole over gm1 at least
10.3 MHz/mS, which is 3 GBW with Cc at its bcs low.

.. ---------------------------------------------------------------------------
.. mismatch.rst    100-sample mismatch runs outside CI
.. ---------------------------------------------------------------------------

==========================
Ambrel mismatch, long runs
==========================

1 Runs
======

``make mismatch`` runs 100 fixed-seed mismatch samples of three benches with
``signoff sim`` and sums them up with ``benches/stats.py``: the gain bench at
slow_cold and fast_hot, the start-up bench at typ, and the ladder bench (the
ladder alone between sources) at typ. The bias generator and both stages are
simulated as drawn and extracted, and the ladder and shifters as schematics.
Sigma is taken over the population, as ``signoff sim`` prints it. CI runs
the same benches on 10 samples (gain) and 30 samples (start-up). The runs
recorded here were made after the supply-tracking capacitors were added to
the bias generator.

2 Gain error
============

The table below gives the gain error, as the endpoint slope's distance from
-10 or -40, over 100 samples. The signed mean is the slope's, so the error is
positive at slow_cold (gain too high) and negative at fast_hot.

.. list-table::
   :header-rows: 1

   * - corner
     - gain
     - mean
     - sigma
     - worst
     - limit
   * - slow_cold
     - -10
     - +3.98 %
     - 0.13 %
     - 4.37 %
     - 5 %
   * - slow_cold
     - -40
     - +3.93 %
     - 0.13 %
     - 4.24 %
     - 5 %
   * - fast_hot
     - -10
     - -3.93 %
     - 0.12 %
     - 4.23 %
     - 5 %
   * - fast_hot
     - -40
     - -4.02 %
     - 0.12 %
     - 4.29 %
     - 5 %

The spread between corners is set by the 10 kOhm sources, which do not track
rhigh, and the ladder is centred between the two extremes. The worst sample
of 400 leaves 0.63 % to the limit.

3 Output offset and start-up
============================

The start-up bench's final output error at gain -40, 100 us after the ramp,
is the output offset. Over 100 samples at typ its mean is -3.2 mV and its
sigma 6.2 mV, within the 8 mV aimed at. The worst samples read -19.4 mV and
+13.2 mV against the 16.5 mV band, and 99 of 100 samples settle into the band
within 50 us. The mean start-up time is 24.0 us, and WAKE's fall leaves a
mean step of 7.7 mV at OUT.

4 Ladder
========

The ladder bench holds SUM at mid-rail and reads Rin, R1, R2 and the ratios
that set the gain, with the 10 kOhm source added to Rin. The table below
compares the nominal run with the mean and sigma of 100 samples at typ.

.. list-table::
   :header-rows: 1

   * - figure
     - nominal
     - mean
     - shift
     - sigma
   * - Rin
     - 90.00 kOhm
     - 90.22 kOhm
     - +0.25 %
     - 0.09 %
   * - R1
     - 1.0097 MOhm
     - 1.0129 MOhm
     - +0.32 %
     - 0.10 %
   * - R2
     - 3.0291 MOhm
     - 3.0391 MOhm
     - +0.33 %
     - 0.12 %
   * - R1 / (10 kOhm + Rin)
     - 10.103
     - 10.112
     - +0.09 %
     - 0.13 %
   * - (R1 + R2) / (10 kOhm + Rin)
     - 40.388
     - 40.429
     - +0.10 %
     - 0.12 %

Every rhigh moves up by about one sigma of its own on average, as the kit's
mismatch library draws its count of sigmas with a mean of one. Because all
segments share one width and nearly one length, the shifts cancel in the
ratios to within 0.1 %, which the centring absorbs. The ratio sigmas are
close to the gain error's sigmas at slow_cold and fast_hot in section 2, so
the ladder sets the gain spread under mismatch.

5 Output current limit
======================

``make mismatch`` now also runs the limit bench on 100 samples at
slow_cold and fast_hot and sums up the four fault currents and their
largest and smallest with ``benches/stats.py``. That part was started once
on an earlier state of the limit cell and stopped when the cell changed
(the seventh review round); it has not been run on the cell as it now is,
so no figure is recorded here. The only mismatch figures of the limit are
the ten samples a corner of the sign-off run (datasheet section 6.1). The
gain, start-up and ladder sections above were recorded before the limit
and the lead-off flag were added, and were not run again.

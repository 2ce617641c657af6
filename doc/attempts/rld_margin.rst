.. ---------------------------------------------------------------------------
.. rld_margin.rst    attempts at the right-leg loop margin
.. ---------------------------------------------------------------------------

The row asks at least 45 degrees of margin in the right-leg loop at both
gains, with 22 pF and 220 pF of body, at every corner. All figures are from
the schematic, with ``signoff sim`` of the loop deck that became
``benches/rld.sp``.

1 Landed circuit
================

GBW 2.1 MHz at typ, gm6 0.57 mS, Rz 6 kOhm, no arm capacitor. The loop
crossed at 0.72 MHz with -7 degrees at typ and 220 pF, -16 degrees at
fast_hot. It missed because the output pole into 240 pF (0.38 MHz) and the
input arm's pole (0.8 MHz) both sat below crossover.

2 Lower GBW, stronger stage 2, Rz at 1/gm6
==========================================

Tail 4.8 uA, Cc 15 pF (GBW 0.6 MHz at typ), gm6 2.2 mS, Rz 456 ohm. The loop
read 47 degrees at typ but 38 degrees at fast_hot with 220 pF. It missed
because GBW is 2.6 times higher at fast_hot than at slow_cold, while the
input arm's pole and the 10 kOhm source with C(INN) do not track it.

3 Met
=====

CARM of 9.6 pF across Rin turns the arm's pole into a close pole-zero pair,
GBW fell to 0.73 MHz at fast_hot (0.3 MHz at slow_cold, with start-up held
at gain -10 by WAKE), and Cc and the tail were raised together for the
offset. The row reads 50.9 degrees at fast_hot with the bias and both stages
extracted.

.. ---------------------------------------------------------------------------
.. rld_follower.rst    attempts at the follower margin into 230 pF
.. ---------------------------------------------------------------------------

The row asks at least 45 degrees as a unity-gain follower into 230 pF.

1 Rz at 1/gm6 with GBW of 0.9 MHz at fast_hot
=============================================

With Cc 29 pF, tail 9.5 uA and Rz moved from 3.4/gm6 to 1/gm6, the follower
into 230 pF read 44.9 degrees at fast_hot (schematic, ``signoff sim``). The
larger Rz had bought a left-half-plane zero that was now gone, and the
10 kOhm source on INP with the pair's 3.5 pF cost another 10 degrees.

2 Met
=====

Cc 51 pF with a 14 uA tail lowered GBW at fast_hot to 0.73 MHz and raised
gm6 to 3.7 mS there. The row reads 55.0 degrees at fast_hot with the bias
and both stages extracted.

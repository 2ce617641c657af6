.. ---------------------------------------------------------------------------
.. failures.rst    design failures met on the way, with cause and fix
.. ---------------------------------------------------------------------------

=======================
Ambrel design failures
=======================

Each entry gives what failed, the cause and the fix. Figures are from
``signoff sim`` runs on the schematic.

1 Follower margin at fast_hot
=============================

With Rz near 1/gm6 (rhigh 1 x 2 um, 3.1 kOhm) the follower read 52 degrees at
fast_hot against 66 degrees at typ. The cause is that p2/GBW is lowest at
fast_hot, where gm6/gm1 falls and cap_cmim is 10 % low. Rz was raised to
6 kOhm (1 x 4 um), near 3.5/gm6, so that its left-half-plane zero sits below
p2. The follower then reads 71 degrees at fast_hot.

2 Internal enable lifted during a cold VDD33 ramp
=================================================

With VDD12 absent, the shifted enable rose to 30 % of VDD33 half-way up the
ramp at slow_cold. The PMOS gates that the shifter drives couple its output up
with VDD33, and the VDD12 detector does not lift its clamp node before VDD33
passes about 2 V when cold. A weak NMOS keeper gated by OUT_B was added, which
holds OUT low as soon as OUT_B passes a threshold. The level now stays below
0.05 % of VDD33 at every corner.

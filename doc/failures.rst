.. ---------------------------------------------------------------------------
.. failures.rst    design failures met on the way, with cause and fix
.. ---------------------------------------------------------------------------

======================
Ambrel design failures
======================

Each entry gives what failed, the cause and the fix. Every figure is from a
schematic simulation, and each entry names its run.

1 Follower margin at fast_hot
=============================

In a first follower deck run with ngspice before the benches existed, Rz near
1/gm6 (rhigh 1 x 2 um, 3.1 kOhm) gave 52 degrees at fast_hot against 66
degrees at typ. The cause is that p2/GBW is lowest at fast_hot, where gm6/gm1
falls and cap_cmim is 10 % low. Rz was raised to 6 kOhm (1 x 4 um), near
3.5/gm6, so that its left-half-plane zero sits below p2. The same deck then
read 71 degrees at fast_hot, and the follower bench reads 69.7 degrees there
in ``signoff run``.

2 Internal enable lifted during a cold VDD33 ramp
=================================================

With VDD12 absent, the shifted enable rose to 30 % of VDD33 half-way up the
ramp at slow_cold, in ``signoff sim`` of the power-up bench. The PMOS gates
that the shifter drives couple its output up with VDD33, and the VDD12
detector does not lift its clamp node before VDD33 passes about 2 V when
cold. A weak NMOS keeper gated by OUT_B was added, which holds OUT low as soon
as OUT_B passes a threshold. The level now stays below 0.05 % of VDD33 at
every corner in ``signoff run``.

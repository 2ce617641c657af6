.. ---------------------------------------------------------------------------
.. op_match.rst    attempts at operating points from the DC search
.. ---------------------------------------------------------------------------

================================================
op_match: operating points from ngspice's search
================================================

The row compares OUT at ngspice's own DC search (Newton, gmin stepping,
source stepping, fallback off) with the last state of a 300 us transient
from zero, in the function bench's circuit, and asks for at most 1 mV at
every corner on ten samples. The attempts below were made on a rebuild of
the limit in a working tree that has not landed; the runs are ``signoff
sim`` of the operating-point bench and of the other benches on the
rebuild's schematics. Each attempt names what was tried, what it gave and
why it fell short. Design failures, notes 28 to 37, give the causes.

Attempt 1: modes without self-holds
===================================

The self-holds (the sourcing mode's minimum-hold latch and the clamp
detector) were replaced by holds from a comparator on INP and INN, and the
sinking replica was cascoded to OUT. The search converged at typ only; at
slow_cold and fast_hot it failed. A sweep of an explicit shunt from every
node, stepped down as gmin stepping does, found a Schmitt trigger flipping
on the path (the lead-off timer), a floating mirror node, and modes that
engaged where the shunted ladder drove the loop into a rail.

Attempt 2: arming after WAKE, idle ties, plain lead-off threshold
=================================================================

The lead-off timer idles at VSS into a plain threshold, idle nodes were
tied, and the modes were armed through a node fed by a few nA once WAKE
had fallen, with the windows idle until then. The bench converged at every
corner on ten samples, at most 6.7e-5 mV (slow_cold), 6.1e-5 mV (typ) and
2.0e-5 mV (fast_hot). The limit bench held 22.0 to 46.1 uA in all eight
faults at the three corners, nominal devices, but the lead-off bench then
stopped with "timestep too small" at the modes' changes and cycled between
the two modes after the electrode's return.

Attempt 3: slower holds, held windows, tied idle nodes
======================================================

Holds of about 4 us, window copies that fall in about 8 us, ties of the
idle nodes driven from the limit's own copy of EN, and tightened tolerances
in the lead-off bench carried the lead-off bench through at typ and
fast_hot. The search then failed at slow_cold in the gain bench at every
sample, and in the enable and PSRR benches, and the limit bench stopped at
typ with "timestep too small" at a fault's onset. A fine continuation of
the failing gain deck reached the right solution without a fold, so what is
left are steps too steep for ngspice's gmin stepping, which refines a
failed step about eight times. The row is not built in this revision.

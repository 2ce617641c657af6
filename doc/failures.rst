.. ---------------------------------------------------------------------------
.. failures.rst    design failures met on the way, with cause and fix
.. ---------------------------------------------------------------------------

======================
Ambrel design failures
======================

Each entry gives what failed, the cause and the fix, and names its run.
Figures are from the schematic unless the entry says that the bias
generator and both stages were extracted.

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

3 Right-leg loop oscillation
============================

With OUT driving the electrode and body and CMS taken back from the body,
the landed driver crossed near 0.7 MHz with -7 degrees at typ and 220 pF of
body (a scratch deck of the rld bench's loop, run with ``signoff sim``).
Above the electrode's zero the amplifier works as a follower of the body,
so the loop crosses near GBW, where the output pole into 240 pF and the
input arm's pole sat. GBW was lowered about five times (tail 14 uA into
51 pF), gm6 was raised to 2.6 mS at typ, a 9.6 pF CARM was placed across
Rin and the wake-up hold took start-up off GBW. The rld bench reads 50.9
degrees at fast_hot in ``signoff run signoff/ambrel.toml`` with the bias
and both stages extracted.

4 Floating CZ in the operating-point search
===========================================

With Rz between D2 and CZ, the rld and follower benches fell back to
ngspice's transient operating point at fast_hot, and the amplifier's small
signal gain read -65 dB there. The OSDI rhigh model drove CZ, which has no
DC path but Rz, past 1e10 V during the Newton steps, first with one short
4 x 1.2 um unit and then with units of 2 um or less. Rz is now sixteen
1 x 4 um units placed between CZ and OUT, with Cc's top plate on D2, so CZ
hangs from the driven output. The same decks then converge at every corner
(``signoff sim`` of follower and rld, checked in each run log).

5 Gain switch toggled inside one DC search
==========================================

The first rld bench changed G40 with ``alter`` between cases, so each
operating point had to flip the shifter's latch and fell back to a transient
one at fast_hot. Each gain now has its own copy of the driver, one operating
point serves every case and only capacitors are altered afterwards.

6 Gain error at -10 under mismatch
==================================

After the redesign ``signoff run`` read 5.09 % at slow_cold, sample 8, at
-10. The ladder's mismatch sigma was 0.33 % at -10 over 40 samples, set by
R1 and Rin. R1 became two parallel strings and Rin eight, which doubles
both areas, and the segments were shortened 0.23 % to centre the error
between slow_cold and fast_hot. ``make mismatch``, with the bias generator
and both stages extracted, then reads a worst of 4.41 % at slow_cold over
100 samples, with sigma 0.13 %.

7 Device probes lost in the extracted cells
===========================================

The follower, loop, gain, startup and bias_start benches read gm, Vdsat,
Ids and the rhigh resistance of named devices inside the cells. Extraction
renumbers devices, so these probes would void every run once a cell is
drawn. The benches now read only nets between cells: stage probes between
sources give gm1, the mirror pole, gm6 and Rz, a unit of the bias mirror
on PB1 reads Iref, and the endpoint saturation margins gave way to the
open-loop gain at each endpoint.

8 WAKE fell before OUT had settled
==================================

With a 6.4 pF timer capacitor WAKE fell at 20.2 us at typ, while OUT was
still 31 mV from its final value at gain -10, so the last part of start-up
ran at the slow -40 time constant. The timer capacitor became 8 pF, and
WAKE now falls after OUT is within the band, leaving a step of about 8 mV
(startup bench, ``signoff sim`` at all three corners).

9 Start-up fault that no longer bit
===================================

The planted start-up fault removed XSU from the bias schematic. Once the
bias was drawn, the benches simulate its extracted layout, so the patch
changed nothing that was simulated and the fault check failed. The patch
now removes XSU from the bias cell's layout script, and the fault's build
step redraws the cell.

10 Model settling 11 % slow with a resistive SUM
=================================================

The first model took SUM as the divider of CMS and OUT through the ladder,
with the amplifier's pole from the follower bench's GBW. On the 100 mV
step at -40 it settled in 68.5 us against 61.6 us on the transistors at
typ (11.2 %). The -40 loop crosses at 10.7 kHz with 6 deg more lag than one
pole gives, from the arm capacitor with Rin and the pair's input
capacitance, and that lag moves the closed-loop pole 12 % above the
crossover. The model's input arm became two nodes (CMS pin and SUM) with
both capacitors, taken from the ladder bench and the stage probes, and the
difference fell to 2.9 % at typ (model bench, ``signoff sim`` at typ).

11 Supply tracking lost in the drawn capacitors
===============================================

The capacitors that hold PB2 to VDD33 (27 pF) and NB to VSS (7.7 pF) gave
40.2 dB of PSRR at 1 MHz at slow_cold on the schematic, and 31.0 dB once
drawn and extracted. The new PB2 units had their bottom plates on PB2, and
the extraction put 198 fF from PB2 to VSS, 0.7 % of the capacitor that PB2
rides on, which is as much error as the capacitor removed. The added units
were turned over, bottom plates on VDD33, and the extracted load fell to
85 fF. The row then read 35.5 dB at slow_cold (psrr bench, ``signoff sim``
on the extracted bias).

12 First drawing of the supply-tracking capacitors
==================================================

The first drawing failed both checks of ``signoff run
signoff/ambrel_bias.toml``. The TopMetal1 joins between rows of 25 um
units started 12.5 um from each unit's centre, at the MIM edge, and broke
MIM.e and TM1.b in 40 places, so the joins now start 11.6 um out, inside the
top plate. LVS found XCNB turned over, because the schematic named NB as
its top plate while the layout put NB on the bottom plate. The schematic now
names VSS first, as drawn.

13 Arm capacitor read with the wrong sign
=========================================

The first ladder bench with the AC arm measurement read -9.5 pF, because
it took the current into the SUM source with the sign of the DC
measurement, and the model bench then ran the model with a negative
capacitance, which diverged. The model's waveform reader refused the
result (a NaN). The sign was corrected, and the model bench now refuses any
parameter that is not positive, with a case in tests/cases/model_case.py.

14 Limit reference oscillating near 8 MHz
=========================================

The first limit reference (XRA as a follower into the rhigh, XRB closing the
loop at RY) oscillated near 8.5 MHz in the first limit bench at typ, and the
run stepped at a few ns. RY, the high-impedance node, had a pole near
0.3 MHz against a loop gain near 600, with the pole of RX and the mirror
gates near 9 MHz. A 3.8 pF capacitor on RY makes it dominant. The first
start-up device (1 x 2 um) then held PL near 0.43 V with the start-up still
on, a second state that the sense device could not leave. It is now
0.3 x 4 um and cannot hold PL against the core, and the sense device is
10 um wide (a scratch deck of the reference alone at all seven corners).

15 Ringing window comparator at release
=======================================

The sourcing mode released in a burst of 5 ns pulses on LIM in the first
single-fault deck at typ, and the mode toggled until the transient stopped.
The hysteresis switch sat between the comparator node WA and its mirror,
and its gate's swing coupled into WA against the hysteresis, so the
inverter, the NAND and the switch formed a ring. The switch now sits in the
mirror's source, away from WA, and WA and WB carry 0.1 pF each. The same
deck then released once.

16 Limit bench over its time limit
==================================

The first limit bench ran its four faults and the reference as five copies
in one transient and did not finish within signoff's 30 minutes, because
every copy took the smallest step that any copy needed. Its operating point
with EN high also failed, with rhigh sending the reference into a false
state. The bench now starts disabled, raises EN at 2 us and runs one copy
through four transients and a supply ramp, in 100 s at typ.

17 Timestep failures at the limit's mode changes
================================================

With default integration, transients of the limit bench stopped with
"timestep too small" a few us after a mode change, and trapezoidal ringing
of a few uV on the logic nodes held the step near 4 ns. Gear with reltol of
1e-4 removed the ringing but still stopped once in one case at one maximum
step. The pins EN and G40 had no load but the shifters' gates behind
1 kOhm, and the limit's nets had no wire loads. Each pin now carries 20 fF,
and every net of the limit an estimated wire load, after which twelve runs
of the four faults at three maximum steps passed.

18 Lead-off bench stopped when the electrode returned
=====================================================

The loff bench closed a 1 Ohm contact between a body near 4 V and an
electrode node near OUT, and the charge step through the 47 nF stopped the
transient at 30 ms. The contact switch of the test circuit now has 1 kOhm
when closed, which is still small against the electrode's 51 kOhm.

19 Sinking replica at the worst drain voltage
=============================================

By hand, an M6 finger held at VDD33 of drain reads 15 % more current per
volt of drain than M6 itself (a DC sweep of one finger at typ, 3.0 uA at
3.6 V and 2.5 uA at 2.6 V). In a sink into a short at mid-rail, M6 then
holds about 25 % less than the reference sets, near 19 uA at slow_cold,
below the 20 uA floor. The sinking replica's drain now hangs one PMOS Vgs
below OUT, so its DIBL follows M6 in every fault. The limit bench reads
within 3 % between the short to VDD33 and the sink at mid-rail at every
corner.

20 Operating points lost with the limit in place
=================================================

With the limit's latches and hold loops in the driver, ngspice's Newton
search, gmin stepping and source stepping all failed for every bench with
EN high, and the default transient fallback stopped after 10 us, before
WAKE had fallen. The operating points that it left were wrong: at slow_cold
the noise bench read 21.9 uV and the psrr bench 44 dB at 1 kHz, with WAKE
high and the sinking mode half engaged. Newton converged at once from a
full set of guesses taken from a settled state, so the solution itself was
sound. With the first limit (note 22), a fallback with the supplies ramped
in 20 us failed in the follower,
gain and ripple benches, and Newton first from the cell's guesses left a
state from which the fallback failed in the function and noise benches.
With the limit as built, three ways were tried in sign-off runs. The
transient fallback alone (ngspice's optran, which starts from zero with UIC
and keeps its last state), with the supplies at their DC value, stopped with
"timestep too small" in three gain samples and the rld bench at typ; with
the supplies ramped in its first 20 us, in seven runs of about 100 and in
the ripple bench. Its last state is a transient's and not a DC solution: in
the ladder bench its Rin read 221 kOhm at slow_cold against Newton's
125 kOhm, which broke the model's gain, and in the enable bench it left the
limit engaged before EN rose. With the cells as they now are (the modes
rise into their states, note 22, and every net carries a wire load, note
25), Newton, gmin and source stepping first, with the fallback last, ran
37 runs of 12 benches at three corners without an error (the rld runs and
the psrr run at typ were stopped unfinished), and the enable
bench's start-up figures returned to those of the driver before the limit
(25.2 us at slow_cold). That is the configuration's setting; the ripple
bench, run with the fallback alone, keeps it. In the first clean-clone run
of CI with it, the fallback still stopped in five runs (gain, psrr and
supply, "timestep too small" at its first points); with its step held to
100 ns instead of 1 us, those five decks completed, and that is the
setting now. The gain bench takes four
operating points where it took ten.

21 Gain bench's DC sweep without a first point
==============================================

With that fallback, the first point of a DC sweep still failed ("timestep
too small" at the EN shifter's input) at every mismatch sample where the
plain operating point at the same input converged. The gain bench now ramps
CMS across the range in 4 ms in a transient, and reads the endpoint slope
on the ramp. At typ it reads 1.017 % at -10 and 0.943 % at -40, the DC
sweep's 1.02 % and 0.94 %, and the measurement's known-answer cases were
moved to ramps too.

22 Limit modes held by the load alone
=====================================

At a fresh operating point with OUT at 0.4 V (the gain bench's low
endpoint at -10, typ) the sinking mode was engaged with LIM high, PB2 at
VDD33 and the open-loop gain 8 dB low. With M7 off, the window compared I6
alone against I_LIM / 3, and the load's 12.5 uA read 22.5 uA on the M6
replica, whose drain sits near 2.5 V against M6's 0.4 V. The mode could
thus never let go while the load sank that much, and LOFF would have
flagged an electrode in place. The sourcing mode had the same fault at the
top of the range (release at I6 = 0.7 I7 against I6 = I_LIM - 12.5 uA).
The sinking mode now holds only while the clamp on D2 conducts, that is
while the loop asks for more than I_LIM, and its engaging offset is near
2 I_LIM; the sourcing mode lets go at I6 = I7 / 4. The gain bench reads LIM
at fresh operating points at both endpoints and both gains, inside the
limit_linear row, and reads 0.0006 % at typ.

23 Sinking mode dropped while the clamp settled
===============================================

With the hold on the clamp, the short to VDD33 stopped at 100.66 us with
"timestep too small" at typ. On engaging, the clamp pulled D2 from 1.5 V to
0.31 V before its gate fell back, so the clamp went idle, WB fell and the
mode let go with the fault still there. The clamp detector's idle edge is
now delayed by 1 pF on its I_REF / 8 pull-up, about 6 us, which covers
stage 1 bringing D2 back; the limit bench then held 30.9 uA in that case
at typ.

24 Lead-off timer of narrow rhigh
=================================

The deglitch resistor first used 0.5 um wide rhigh segments. In the limit
and loff benches at some samples the timer node went to NaN and the run
stopped with "timestep too small". The segments are now 1 um wide and
400 um long (6.1 MOhm in all), after which those runs completed.

25 Timestep failures in the lead-off timer and at start-up
==========================================================

After the limit's fixes of the seventh review round, the limit bench
stopped with "timestep too small" in 5 of 22 runs at typ and fast_hot,
at start-up, during a fault and at the lead-off timer after a fault's
removal. The Schmitt trigger's inner nodes, the timer's rhigh taps and the
gates' inner nodes of both cells had no wire load, so their regeneration
ran on device capacitance alone. Every net of the limit and lead-off cells
now carries an estimated wire load, and the bench's faults are a smooth
1 S conductance that rises in 100 ns instead of an ideal switch. The limit
bench then completed all 33 runs over the three corners.

26 Sourcing hold resting half-way
=================================

The first minimum hold of the sourcing mode fed its timer node SD through
one inverter to SDB, and cleared SD with an NMOS gated by SRC_B. At the
gain bench's fresh operating point at fast_hot (OUT at VDD33 - 0.25 V), SD,
SDB and SRC_B came to rest at 1.41, 1.41 and 0.53 V: the clear device was
half on and balanced the timer's charging current, a stable state of the
three-inversion loop, so LIM stayed high through the whole ramp
(limit_linear 99.9 %). SDB now comes from a Schmitt trigger, so it cannot
rest between its levels, and the same operating point ends with LIM low.

27 Operating points lost to NaN after a failed search
=====================================================

With the 100 ns fallback the clean-clone run of CI still stopped in some
runs (gain at typ sample 6 among them) with "timestep too small" at the
first point of the fallback's transient. ngspice named the EN pin, but its
dump of the last iteration showed every node as NaN, and EN is only the
first node in its list. In a copy of that deck (gain, typ, sample 6, ramp
down) the fallback alone ran through, and the same fallback after Newton
alone, after Newton and gmin stepping, or after Newton and source stepping
stopped with NaN: a failed search leaves NaN in the state that the fallback
starts from. The searches fail because the kit's MOS model, compiled for
ngspice's OSDI, takes Newton steps without voltage limiting; in the failed
iterations nodes reached tens of volts, and in the follower and loop
benches the bias cell's timer chain crept by 0.4 to 1.3 mV an iteration
until the iteration limit. A floating-point trap on the copy that stopped (a library
preloaded into ngspice that raises on an invalid operation, run under
gdb) stopped in the PSP model's evaluation, at the logarithm of -5.36.

Every operating point now comes from the transient alone: 300 us from
zero with the sources at their DC value, at most 100 ns a step. On copies
of the last clean-clone run's decks, with each analysis replaced by an
operating point, it ran 77 decks of 12 benches (the gain bench's 30
samples among them) without an error, and where Newton converged (noise,
PSRR, loop, supply and ripple at typ, with guesses on D2 and PB2) the
figures agreed within 0.05 %, PSRR at 1 kHz within 0.5 dB. Two settings
broke it. A ramp of the sources (1, 5, 10 or 20 us) stopped the ripple
bench at slow_cold or the gain bench at typ sample 6. The limit and
lead-off benches' reltol of 1e-4 (and the limit bench's vntol of 1e-5)
stopped the start at fast_hot in the lead-off bench and in two of ten
samples at typ in the limit bench; both now run Gear at the default
tolerances, and the three limit samples that had stopped ran through with
the same held currents under trapezoidal and Gear integration. The ladder
bench alone searches first: the transient's last step carries the
trapezoidal ringing of the arm capacitor, which sits between two ideal
sources, into the currents that it reads (Rin read 3.7 kOhm at slow_cold,
against 125.2 kOhm from Newton). A step of 500 ns instead of 100 ns ran
the operating points about 2.5 times faster (noise bench at typ) and
stopped four of the gain bench's ten samples at typ in the first minutes of
a sign-off run, which was then ended, so the step stays at 100 ns. With
that step the whole sign-off ran with one error: in the rld bench at
fast_hot, whose circuit holds five drivers and whose six analyses each
start from zero, the fourth start stopped with NaN. A floating-point trap
on that deck stopped in the PSP model's evaluation at the logarithm of
-5.23, and the handle of that evaluation named the PMOS of the limit's SRC
inverter (XSRIP); in the gain deck above it had named XSRN2 of the same
latch. Run again, the deck stopped at its fourth start with 100 ns steps
over 200 us and passed every analysis with 70 ns steps over 300 us; with
70 ns the bench then stopped at typ, again at its fourth start, where the
150 Ohm case begins. With 50 ns steps the bench passed at every corner
(``signoff sim``, about 15 minutes for the three corners side by side),
and that is its setting. Its ring row then read 0.14 mVpp at fast_hot,
against 0.0004 mVpp under Newton's operating point; the cause of the
rise was not traced, and the row's limit is 1 mVpp. The fault is not removed, only not met in the decks that CI runs,
which ngspice repeats exactly; a change of a deck can meet it again.

Notes 28 to 37 were met while the limit was rebuilt to hold faults through
a series resistance and to take every operating point from ngspice's own
search with the fallback off. That rebuild has not landed: the netlists,
benches and configuration of this revision are the ones that notes 1 to 27
describe. Each fix below is the one made in the rebuild, and each figure
comes from ``signoff sim`` on the rebuild's schematics.

28 Sinking hold without headroom
================================

Through 10 kOhm to mid-rail with the sense 100 mV above REF, M6 pulled OUT
to 2.4 mV before the sinking mode engaged. The holding replica's mirror was
powered from OUT, so it had no headroom, the clamp never conducted and D2
rose to 2.3 V with the mode engaged: the driver sank 181 uA at typ and 1.6
mA through 1 kOhm, with LIM and LOFF high (``signoff sim`` of the limit
bench with these faults added, on the landed schematic; not in CI). In the rebuild the replica's mirror and the clamp run from VDD33,
and a cascode whose gate sits one matched NMOS Vgs above OUT holds the
replica's drain about 0.1 V above OUT, so the replica reads high when OUT is
near VSS and the clamp closes. The limit bench's faults through 1 kOhm and
10 kOhm to mid-rail and to VDD33 cover it; at the three corners, nominal
devices, the rebuild held 22.0 to 45.6 uA in these four faults.

29 A Schmitt trigger on the search's path
=========================================

With the limit's self-holds removed, the DC search still failed at
slow_cold. A sweep of an explicit conductance from every node to ground,
stepped down from 1 mS as gmin stepping does, showed where: the shunted
rhigh chain of the lead-off timer carried TIMER through the Schmitt
trigger's band, whose state flipped, a fold that continuation cannot
follow. In the rebuild TIMER idles at VSS, where the shunts also pull it, and
the flag's threshold is a plain inverter with a larger timer capacitor, 3.3 pF
instead of 1.54 pF, which keeps the deglitch inside 5 to 50 us.

30 Nodes that float while idle or disabled
==========================================

The sinking mirror's diode node H6 had its source switched to VSS while
idle, so with no current it was held only by leakage, which at -20 C is
numerically nothing; several replica and comparator nodes were the same
with EN low. In the rebuild the mirror runs from VDD33 with a pull-up on H6 while
idle, and each such node has a small device that ties it while EN is low.

31 Modes engaged along the search's path
========================================

Under the shunts of gmin stepping the ladder's MOhm strings pull SUM down,
so at gain -40 the loop sits against the top rail for shunts between
about 7e-9 and 2e-8 S at slow_cold. The sourcing mode engaged there, and
its release, with I6 following I7 back, is a snap. Gating the modes with
WAKE alone was not enough, because WAKE falls at about 1.6e-8 S. The
rebuild arms the limit through AD, which charges from a few nA once WAKE has
fallen (about 10 us), so AD stays low while the shunts exceed about
3e-9 S, and both windows are held idle until then. With these changes the
operating-point bench converged at every corner on ten samples; later
changes lost that again at slow_cold (note 37).

32 A pull-up that fed the lift
==============================

A pull-up on the lift's cascode drain E7, meant to take the drain current
off while idle, conducted together with the enable switch while SRC was
half-way and fed the lift's diode, so PB2 rose by itself. The rebuild
dropped the pull-up; the cascode's channel holds E7 at X7 while idle.

33 Sinking mode chattering at a fault's onset
=============================================

The first hold timer took about 8 us to charge. Through 1 kOhm to
mid-rail the window engaged the sinking mode, the clamp cut I6, the window
fell and the mode let go before the hold was up, about every 0.7 us, and
the run stopped with "timestep too small". At fast_hot the error
comparator's threshold, a quarter of the tail, needed more than the 82 mV
that the fault left at the input, so the hold never charged and the driver
sank 655 uA. In the rebuild the comparator's pair is in weak inversion, its threshold
is 0.4 of the tail (near 20 mV at typ) and its timers charge on I_REF into
1.5 pF, about 1 us; the same fault holds 37.6 uA at fast_hot.

34 Lead-off flag lost at the top rail
=====================================

With the sourcing window's M7 replica cascoded to OUT like the lift's,
the replica read M7 in triode at the top rail, so a loop held against the
rail by a light load (the electrode off, the body 50 mV below mid-rail)
raised neither window nor hold, and LOFF stayed low. The window's replica
got its drain back at WA; only the lift's replica and the clamp's M7 copy
are cascoded to OUT.

35 Window oscillating with its own release device
=================================================

The sourcing window's extra device, which lowered WA while sourcing so
that the mode let go at I7/8, made a negative loop with the mode's gate.
With WA at its threshold near the top rail, SRC and WA oscillated in a few
hundred ns and the lead-off bench stopped with "timestep too small". The
rebuild dropped the device; the hold on the loop's error keeps a real fault.

36 Sinking window tripping in normal operation at fast_hot
==========================================================

A sinking threshold fixed at 145 times the limit's reference sat within
15 % of I6 in normal operation at fast_hot, where the replica's drain is
1 V above M6's. The sinking mode engaged every 30 us in the
operating-point bench. The rebuild went back to 2 I7 plus 25 I_REF, with I7
read from the bias cell's PB1, which no mode moves.

37 Operating points still lost at slow_cold
===========================================

The rebuild's last state did not land because ngspice's search still failed
in several decks at slow_cold: the gain bench at every mismatch sample (its
operating points sit 0.25 V beyond an end of the output range), the enable
and PSRR benches, and the lead-off bench at slow_cold after its tolerances
were tightened. A DC sweep of an explicit conductance from every node to
ground, in steps of 1/100 of a decade from 1 mS down to 3e-13 S, followed
the failing gain deck to the right solution without a fold, so the path has
no turning point left; it has steep steps, where a logic node or a replica
node swings by volts within one step (the limit arming, the sinking mode's
OUT threshold, the lift's cascode drain). ngspice's dynamic gmin stepping
refines a failed step at most about eight times before it gives up, and
each change of the cell moved which deck met such a step. The same tightened
tolerances (reltol 1e-4) that carried the lead-off bench through the modes'
changes made the limit bench take 27 minutes at fast_hot. Fault transients at
default tolerances still stopped with "timestep too small" at a mode's
change in some versions, always naming the EN pin's node.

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

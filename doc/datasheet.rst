.. ---------------------------------------------------------------------------
.. datasheet.rst    Ambrel right-leg driver datasheet
.. ---------------------------------------------------------------------------

=====================================
Ambrel right-leg driver, datasheet
=====================================

1 Description
=============

Ambrel drives the reference (right-leg) electrode of a wearable ECG chip in
IHP SG13G2. It takes the front end's common-mode sense (CMS) and a mid-rail
reference (REF), each through a 10 kOhm source, inverts the common mode with a
gain of -10 or -40 and drives the body through the electrode, so that the body
is held at mid-rail and mains pickup is reduced. The amplifier is a 3.3 V
Miller two-stage (PMOS pair with an NMOS mirror, NMOS common-source output,
Cc of 51 pF with a nulling resistor near 1/gm6) in inverting feedback through
an rhigh ladder. Only sg13_hv MOS, rhigh and cap_cmim are used. The bias
generator is a constant-gm cell with start-up whose PMOS gate lines ride
VDD33, so the 20 MHz steps of the 1.2 V core stay off the electrode.

In use the driver sits inside the right-leg loop, where it works as a follower
of the body. Its GBW is therefore held low (0.29 to 0.73 MHz), and after
enable a wake-up hold (WAKE) settles the output at gain -10 before the gain
switch opens. An output current limit holds the electrode's current between
20 and 50 uA when OUT is shorted to a rail or held at mid-rail against the
loop, though not yet through a series resistance (section 6.1), and a
lead-off flag (LOFF, 1.2 V) rises once the limit has held for its deglitch
time, as it does when the electrode comes off and mains drives the loop into
the rails.

Unless a line says otherwise, each figure below comes from the sign-off run
``signoff run signoff/ambrel.toml`` of this revision, made by ``.ci/run``.
In that run the bias generator and both stages are simulated as drawn and
extracted (capacitance only), and the ladder, level shifters, limit and
lead-off flag as schematics with estimated wire loads. signoff labels such rows "schematic", because not
every cell is drawn, while each run's cell netlist carries the three cells as
extracted by Magic. The corners are given in section 3.

2 Pins
======

The driver's pins, in the order of the ``ambrel`` subcircuit, are listed
below.

======  ==============  =========================================================
Pin     Direction       Function
======  ==============  =========================================================
CMS     input           front end's common-mode sense, from a 10 kOhm source
REF     input           mid-rail reference, from a 10 kOhm source
OUT     output          reference electrode, floating while disabled
EN      input, 1.2 V    enable, active high
G40     input, 1.2 V    gain select, high for -40, low for -10
LOFF    output, 1.2 V   lead-off flag, high once the output current has been
                        limited for longer than the deglitch time (section 6);
                        drives one core gate and 20 fF of wire
VDD33   supply          3.0 to 3.6 V
VDD12   supply          1.08 to 1.32 V, core supply for the pin shifters and LOFF
VSS     supply          ground
======  ==============  =========================================================

3 Operating conditions
======================

The conditions under which every row is judged are listed below.

=====================  ==========================================================
Condition              Value
=====================  ==========================================================
VDD33                  3.0 to 3.6 V
VDD12                  1.08 to 1.32 V
Temperature            -20 to 85 C
CMS and REF sources    10 kOhm each, REF at VDD33 / 2
Load at OUT            10 pF and 100 kOhm to mid-rail
Right-leg loop         51 kOhm in parallel with 47 nF electrode, 10 pF cable,
                       22 pF to 220 pF of body, front end a unity buffer into
                       CMS's 10 kOhm source (section 6)
=====================  ==========================================================

The sign-off corners are given below. Passives follow the kit's corner
libraries (rhigh and cap_cmim at wcs or bcs).

==========  =======  ========  ======  ======  =========
Corner      MOS      Passives  VDD33   VDD12   Temp
==========  =======  ========  ======  ======  =========
typ         tt       typ       3.3 V   1.2 V   27 C
slow_cold   ss       wcs       3.0 V   1.08 V  -20 C
fast_hot    ff       bcs       3.6 V   1.32 V  85 C
==========  =======  ========  ======  ======  =========

4 Electrical characteristics
============================

The table below is written by ``doc/characteristics.py`` from the run's
``values.csv`` and gives, for each row, its limit and its worst value at each
corner (the worst sample where a row takes mismatch samples). ``.ci/run``
writes it again from its own run and fails when it differs. The rows of the
specification come first, then the project's own rows (section 10). The
figures come from the extracted core as described in section 1, and each
generated table file names, in its opening comment, the cells that its run
took as drawn and extracted. The model_settling and model_gain rows come
from the model against the same netlists (section 9), and the rules rows
from the drawn layouts.

.. include:: characteristics_ambrel.rst

Gain error takes ten mismatch samples at each corner, and start-up under
mismatch thirty at typ. ``make mismatch`` (100 samples, outside CI, recorded
in ``mismatch.rst``) gives a worst gain error of 4.37 % at slow_cold and an
output offset sigma of 6.2 mV. The function row's margin at fast_hot is 0.9 %,
because the 10 kOhm sources do not track rhigh. Supply current is a typ row
only. The same bench, run at 85 C for the disabled current, reads 293 uA
enabled at typ, 220 uA at slow_cold (3.0 V) and 423 uA at fast_hot (3.6 V).

PSRR at 1 MHz, a stretch row, is met with 0.5 dB to spare at slow_cold. At
1 MHz the loop has no gain left and the signal gain from CMS has fallen to
-7.7 dB (fast_hot) to -15.3 dB (slow_cold), so the supply must reach OUT below
-50 dB. It reaches OUT through the output PMOS wherever its gate line PB2
lags VDD33, and PB2 therefore rides on 27 pF to VDD33 with NB held by 7.7 pF
to VSS (``attempts/psrr_1meg.rst``). The supply then reaches OUT at -49.9 dB
at typ, -50.8 dB at slow_cold and -47.5 dB at fast_hot.

The amplifier's own figures are read by the follower bench's stage probes on
the extracted stages, as listed below.

========================  =======  =========  ========
Figure                    typ      slow_cold  fast_hot
========================  =======  =========  ========
GBW (MHz)                 0.443    0.294      0.727
gm1 (uS)                  143      105        211
gm6 (mS)                  2.63     1.96       3.71
Cc (pF)                   51.7     56.7       46.7
Rz gm6                    1.01     1.04       0.94
Mirror pole (MHz)         1.78     1.39       2.36
Mirror pole over GBW      4.0      4.7        3.3
Pair input capacitance    3.5 pF   3.3 pF     3.9 pF
========================  =======  =========  ========

5 Typical curves
================

The curves are drawn by ``doc/curves.py`` from nominal runs at typ of the
loop, startup, noise and rld benches (``make curves``), with the core
extracted. ``.ci/run`` draws them again from its own run.

.. figure:: curve_loop_g40.png

   Loop gain of the driver's own ladder loop at -40, loop bench, typ.
   Unity at 10.7 kHz with 84 deg of margin.

.. figure:: curve_startup.png

   Start-up at -40 with VDD33 ramped from 0 in 10 us and EN high, startup
   bench, typ. WAKE falls at 24 us, after OUT is in the 1 % band.

.. figure:: curve_noise.png

   Input-referred noise density at -40 with the 10 kOhm sources, noise
   bench, typ. The integral from 0.5 to 150 Hz is 1.58 uV rms.

.. figure:: curve_rld_reduction.png

   Mains reduction on a 220 pF body against a passive electrode at
   mid-rail, gain -40, rld bench, typ. 32.3 dB at 50 Hz.

The drawn stage 1 is shown in section 8.

6 Application in the right-leg loop
===================================

The front end buffers the body's common mode into CMS through 10 kOhm, and
OUT drives the body through the reference electrode. Above the electrode's
zero (66 Hz) the body follows OUT, so the amplifier works as a follower of
the electrode and the loop crosses near GBW, not near GBW/41 as the ladder
loop does. The rld bench breaks this loop at the front end's buffer and reads
its margin at both gains and both body capacitances. The table below gives
the tested range and its margins.

================================  ===========  =========  ========  ========
Case, rld bench                   typ          slow_cold  fast_hot  Limit
================================  ===========  =========  ========  ========
Gain -10, 22 pF body (deg)        71.9         76.2       64.8      45
Gain -10, 220 pF body (deg)       63.3         68.2       55.3      45
Gain -40, 22 pF body (deg)        67.3         71.8       60.0      45
Gain -40, 220 pF body (deg)       58.9         63.8       50.9      45
Follower into 230 pF (deg)        62.9         67.6       54.9      45
Crossover, -40, 220 pF (kHz)      314          219        478
50 Hz reduction, 220 pF (dB)      32.3         32.6       31.9
================================  ===========  =========  ========  ========

The tested electrode is 51 kOhm in parallel with 47 nF, with 10 pF of cable
and 22 pF to 220 pF of body, and the least margin is 5.9 deg above the 45 deg
of the project's row, at fast_hot with 220 pF. Anything that adds phase near
0.5 MHz eats that margin. The same bench reads 46.0 deg at fast_hot with
150 Ohm in series at OUT, and 45.5 deg with a 5 MHz pole in the front end's
common-mode path. A series resistance above 150 Ohm or a common-mode path
slower than 5 MHz is outside the tested range. A larger body or cable
capacitance lowers the output pole (gm6 over the load), and was not run.

6.1 Output current limit
------------------------

The output stage is class A, so without a limit a short to VDD33 drew
45.8 mA at typ. The limit (``ambrel_limit``) engages only when the amplifier
saturates, read as a window on D2 by an M6 replica against an M7 replica,
and then holds the output current at I_LIM from its own reference, a
threshold over rhigh with its own start-up. Sourcing, it lifts PB2 until an
M7 finger carries I_LIM / 36; sinking, it clamps D2 where an M6 finger
carries its share of I_LIM and turns M7 off. Either mode raises LIM, which
the lead-off flag reads. The limit bench holds OUT through 1 Ohm at VSS, at
VDD33 and at mid-rail in both directions, with the sense 100 mV off REF so
that the loop pushes into the fault, at gain -40 with 10 pF and 100 kOhm at
OUT; the fault lasts 130 us, and then the sense returns to REF. Its figures
are listed below (nominal devices, except the two rows over ten samples), from
the sign-off run of section 10.

=================================  =========  =========  =========  =======
Limit bench, gain -40              typ        slow_cold  fast_hot   Limit
=================================  =========  =========  =========  =======
Short to VSS, sourced (uA)         30.8       24.8       41.1
Short to VDD33, sunk (uA)          30.9       25.0       41.2
Mid-rail, sense below REF (uA)     30.1       24.3       40.0
Mid-rail, sense above REF (uA)     30.5       25.2       40.0
Largest, ten samples (uA)          33.0       27.2       43.4       50
Smallest, ten samples (uA)         28.6       22.9       38.3       20
Recovery, worst case (us)          64.0       100.6      36.9       200
Cases with LIM and LOFF high       4          4          4          4
Reference in 10 %, from ramp (us)  5.9        7.3        5.0
LIM at the gain bench's ends (%)   9.5e-08    7.6e-09    7.5e-06    10
=================================  =========  =========  =========  =======

The held current spans 22.9 to 43.4 uA over the three corners and
ten samples each, inside the 20 to 50 uA of the project's rows. The ten samples of each corner in the sign-off run are the only mismatch run of the limit in this version; the 100-sample run of ``make mismatch`` was not made for it (``mismatch.rst``).

A fault that leaves the amplifier linear is not limited. Its current stays
below the point where a mode engages, which is set by the window's sizes:
by hand about I7 / 2 sourcing and I7 plus 25 times the limit's reference
current sinking, about 50, 85 and 167 uA sourcing and 146, 228 and 411 uA
sinking at slow_cold, typ and fast_hot (from I7 of 100, 170 and 334 uA and
the reference currents of the limit bench). One run outside CI puts the
sourcing bound higher at fast_hot: a 9 kOhm fault from OUT to VSS there
drew 183 uA and left the amplifier linear, while 16.5 kOhm at typ and
25 kOhm at slow_cold engaged the limit and were held at 30.5 and 24.4 uA
(design review L1). Through the
electrode such a fault is bounded by the electrode itself: OUT can move at
most 3.6 V from the body, so a wet electrode of 51 kOhm passes at most
about 65 uA before the amplifier saturates and the limit takes over (about
32 uA with the body at mid-rail), and a dry electrode of 1 MOhm passes at
most 3.6 uA whatever the driver does. The held currents of the table above
cover the bench's four faults only. A fault through a series resistance,
in which M6 pulls OUT near VSS before the sinking mode engages, is not
held: in ``signoff sim`` runs of the limit bench with these faults added,
on the schematic of this revision and not in CI (design review, section 8,
W1), OUT through 10 kOhm to mid-rail with the sense 100 mV above REF drew
181 uA at typ (165 and 198 uA at slow_cold and fast_hot), and through
1 kOhm 1.6 mA, with LIM and LOFF high. A rebuild of the limit that holds these faults has not
landed.

6.2 Lead-off flag
-----------------

LOFF (``ambrel_loff``) is LIM deglitched by an RC of rhigh and cap_cmim
with a Schmitt trigger, low while EN is low or WAKE is high, and low while
VDD33 is absent or ramping with VDD12 up. With the electrode off, mains on
the body drives the loop into the rails, the limit engages and LOFF rises;
with the electrode in place the loop holds the body and LIM stays low. The
loff bench runs the right-leg loop of the rld bench at gain -40 with 2 pF
from the body to 230 V rms at 50 Hz: the electrode is in place with a 1 uA,
1 us kick into the body after WAKE's fall, is opened at 6 ms and put back
at 30 ms. The deglitch bench drives the cell alone. Their figures are
listed below, from the same run.

===================================  =========  =========  =========  =======
Lead-off flag                        typ        slow_cold  fast_hot   Limit
===================================  =========  =========  =========  =======
Highest LOFF, electrode on (%)       1.8e-06    9e-07      1.1e-05    50
LOFF high, electrode off (share)     0.975      0.980      0.971      0.8 min
LOFF low after return (ms)           0.035      0.049      0.023      20
Body, electrode on (mVpp)            0.09       0.08       0.10
Deglitch, LIM rising (us)            16.1       24.7       9.4        5 to 50
Deglitch, LIM falling (us)           17.1       27.0       9.9
Highest LOFF, 5 us LIM pulses (%)    3.6e-06    2.2e-06    1.3e-05
Highest LOFF, VDD33 ramp (%)         0.0028     0.0011     0.0025     10
Highest LOFF, EN low, WAKE high (%)  0.0053     0.0035     0.0055     10
===================================  =========  =========  =========  =======

.. figure:: curve_loff_event.png

   Lead-off event at typ (loff bench, ``make curves``): OUT, the body and
   LOFF against time as the electrode opens and returns.

LOFF cannot see an electrode that comes off in a quiet room. With no mains
on the body and no leakage into it, the body stays near mid-rail, the
driver has nothing to hold, and the limit never engages, so LOFF stays
low. LOFF is also low for about 90 us at each zero crossing of the body's
mains swing, when LIM falls; the core's logic debounces it.

7 Modes and power-up
====================

EN and G40 are static 1.2 V pins, shifted to 3.3 V inside. The driver's
states are listed below.

===================  ==========================================================
State                Behaviour
===================  ==========================================================
EN low               bias off, OUT floating (only the ladder's 4 MOhm to SUM),
                     4.3 nA at 85 C at fast_hot
EN rising            bias starts, WAKE rises with EN
WAKE high            gain switch closed whatever G40 says, gain -10
WAKE falls           a set time after the bias is up, gain follows G40
G40 change           OUT steps by the change of gain times (CMS - REF)
VDD12 absent         both shifters hold their outputs low: EN = 0, G40 = 0
Saturating fault     the limit engages, holds the output current near I_LIM
                     and raises LIM; it lets go once the fault is gone
LIM past deglitch    LOFF rises
EN low or WAKE high  LOFF low at once, the deglitch starts afresh
VDD33 low            LOFF held low from VDD12 while VDD33 is absent or ramping
===================  ==========================================================

The start-up bench ramps VDD33 from 0 in 10 us with EN and G40 high, and
reads the time until OUT stays within 1 % of mid-rail. The start-up row is
judged with the sense at REF: CMS, REF and the load's mid-rail all follow
VDD33 / 2 through their resistors, so OUT's target is mid-rail at either
gain. Its figures are listed below.

===============================  =======  =========  ========  ========
Start-up at -40, startup bench   typ      slow_cold  fast_hot  Limit
===============================  =======  =========  ========  ========
Bias at 95 % (us)                4.8      5.4        4.4
WAKE falls (us)                  24.2     35.0       16.2
OUT in the 1 % band (us)         23.1     31.8       13.5      50
Step at WAKE's fall (mV)         13.4     6.1        6.2
===============================  =======  =========  ========  ========

WAKE falls after OUT is in the band at every corner, and the step it leaves
(its size is listed) stays inside the band of 16.5 mV.

The enable bench raises EN on a steady supply from the disabled operating
point, and then lowers it from the enabled one, with the same sources and
load. Its figures are listed below.

===============================  =======  =========  ========  ========
Enable bench, gain -40           typ      slow_cold  fast_hot  Limit
===============================  =======  =========  ========  ========
EN to OUT in the 1 % band (us)   12.4     19.1       6.9       50
EN to WAKE's fall (us)           18.2     28.7       10.4
Same, sense 2.5 mV off REF (us)  40.3     64.9       22.3
OUT's offset in that case (mV)   103      105        100
Step at OUT when EN falls (mV)   547      600        489
===============================  =======  =========  ========  ========

With the sense 2.5 mV off REF, OUT ends 100 mV off mid-rail at -40, and
start-up on a steady supply takes longer, because WAKE's fall leaves a step
of about 75 mV that settles at the bandwidth of the -40 loop. That case is
printed at every corner (third line) and judged by no row; the start-up row
holds the sense at REF.

When EN falls, the output NMOS turns off last and pulls OUT down by about
0.6 V into 10 pF before OUT floats back into its load. Into the electrode's
47 nF and a 220 pF body the same charge moves the body by about 25 mV. With VDD12 held at 0 through the
VDD33 ramp, the enable inside the driver stays below 0.03 % of VDD33
(power_up_en), and the shifters' inverted enable above 99.8 %.

8 Layout
========

The bias generator and both stages are drawn by short Magic Tcl scripts in
``layout/`` and written by ``make build``. The ladder and the shifters stay
schematic. The drawn cells are listed below.

=============  ==============  ==============================================
Cell           Size (um)       Matching
=============  ==============  ==============================================
ambrel_bias    146 x 382       1:4 core in a common centroid, mirror units
                               side by side, start-up devices apart; the
                               PB2 and NB capacitors in rows of 25 um units
                               above the timer capacitor
ambrel_stage1  82 x 158        pair in two rows, ABBA cross-coupled, dummies,
                               one n-well on TAIL; mirror interdigitated
ambrel_stage2  153 x 280       M6 and M7 as fingers of one unit, Cc as six
                               75 x 75 um cap_cmim units, Rz as 16 rhigh units
=============  ==============  ==============================================

Each drawn cell has a configuration of kind analog, which requires zero DRC
errors in the kit's deck, an LVS match and one row on the extracted cell at
the three corners. Their tables are written by the same script from their own
runs.

.. include:: characteristics_ambrel_bias.rst

.. include:: characteristics_ambrel_stage1.rst

.. include:: characteristics_ambrel_stage2.rst

The project's own script ``layout/rules.py`` measures LU.b (every N+ area
outside a well within 20 um of a substrate tie) and the wide-metal spacing
rules on each drawn cell, and finds no violation (rules rows of section 4).

.. figure:: layout_ambrel_stage1.png

   Drawn stage 1 (``make plots``): the input pair's ABBA rows between
   dummies, the mirror below.

9 Model
=======

``model/ambrel.sv`` is a real-number SystemVerilog model for Icarus
(``iverilog -g2012``). Its amplifier is one pole (GBW over A0) with slew in
both directions, output limits that ride VDD33, and an output resistance of
1/gm6 above the pole. Its input arm is the CMS pin and SUM as two nodes, with
the 10 kOhm source, Rin, the 9.5 pF arm capacitor and SUM's capacitance. The
ladder switches at -40 when G40 is high and WAKE is low. VDD33 moves OUT
through the input-referred PSRR at 1 kHz, and the 20 MHz ripple is carried as
a band around OUT, the ripple bench's transfer times the ripple's
peak-to-peak. EN starts the bias after the bias start time, OUT floats until
then, and WAKE holds the gain at -10 for the hold time. While the amplifier
is saturated the model drives OUT with I_LIM in the direction of its push
and raises LIM, and LOFF follows LIM after the deglitch times, low while EN
is low or WAKE high.

The model bench (``model/bench.py``, a signoff command) runs the block
benches at each corner on the same netlists and writes the parameters. Their
values are listed below.

=====================  ===========  ===========  ===========  =====================
Parameter              typ          slow_cold    fast_hot     Block run
=====================  ===========  ===========  ===========  =====================
Rin                    90.0 kOhm    125.2 kOhm   59.0 kOhm    ladder
R1                     1.010 MOhm   1.404 MOhm   0.662 MOhm   ladder
R2                     3.029 MOhm   4.213 MOhm   1.985 MOhm   ladder
Arm capacitor          9.54 pF      10.50 pF     8.59 pF      ladder, 100 kHz
SUM capacitance        3.54 pF      3.26 pF      3.94 pF      stage probes
GBW                    0.443 MHz    0.294 MHz    0.727 MHz    follower
A0                     92.7 dB      89.2 dB      96.4 dB      follower
Output resistance      380 Ohm      510 Ohm      270 Ohm      stage probes, 1/gm6
Slew, rising           0.362 V/us   0.166 V/us   0.677 V/us   slew, 20 to 80 %
Slew, falling          0.275 V/us   0.145 V/us   0.593 V/us   slew, 20 to 80 %
Lowest OUT             0.2 mV       0.2 mV       0.3 mV       slew
VDD33 less highest     38.4 mV      37.0 mV      38.4 mV      slew
PSRR at 1 kHz          105.1 dB     100.2 dB     114.1 dB     psrr
Ripple transfer        0.0214       0.0229       0.0196       ripple, 20 MHz
Bias start             0.23 us      0.26 us      0.21 us      enable, steady supply
WAKE hold              18.0 us      28.5 us      10.2 us      enable, steady supply
I_LIM, sourcing        30.8 uA      24.8 uA      41.1 uA      limit, short to VSS
I_LIM, sinking         30.9 uA      25.0 uA      41.2 uA      limit, short to VDD33
Deglitch, LIM rising   16.1 us      24.7 us      9.4 us       deglitch
Deglitch, LIM falling  17.1 us      27.0 us      9.9 us       deglitch
=====================  ===========  ===========  ===========  =====================

The slew bench drives the whole driver at -10 into both limits with 10 pF
and 100 kOhm to mid-rail, so the slew and the limits are the amplifier's into
that load. The model bench then runs the transistors (``benches/step.sp``)
and the model (``model/tb_step.sv``, 10 ns steps) on the same CMS step, which
moves OUT by 100 mV at -40, and measures both 1 % settling times the same way
(``model/measure.py``). Their agreement is listed below.

==============================  ========  =========  ========  =======
Model bench                     typ       slow_cold  fast_hot  Limit
==============================  ========  =========  ========  =======
1 % settling, transistors (us)  61.6      96.2       35.2
1 % settling, model (us)        63.7      99.1       36.7
Difference (%)                  3.4       3.0        4.2       15
Gain at -40, model (V/V)        -40.35    -41.49     -38.35    -42 to -38
==============================  ========  =========  ========  =======

The model was compared with the transistors on this step and, once, on the
50 Hz mains reduction (section 6 and ``ecg.rst``): 32.31 dB on the model
against 32.32 dB on the rld bench at typ. It was not compared on anything
else. Its right-leg loop leaves out the mirror's pole and zero, so it is
better damped than the transistors' and must not be used for the loop's
margin. The bias start and the WAKE hold are taken with EN rising on a
steady supply, so after a supply ramp the model wakes earlier than the
transistors. The ripple band is quoted into the ripple bench's load
and carries no shift of OUT's mean.

``make ecg`` runs one second on the model at typ, in the right-leg loop with
220 pF of body, 2 pF to 230 V rms at 50 Hz, 30 mV of 0.5 Hz wander in the
sensed common mode, VDD33 falling from 3.30 V to 3.25 V, and 100 mVpp of
20 MHz ripple, and takes the electrode off from 0.5 s to 0.7 s. Its record
is ``ecg.rst``. With the electrode in place, mains on the body falls from
8.31 mV to 0.201 mV peak (32.3 dB), OUT stays between 1.598 V and 1.659 V
with the ripple band (4.28 mVpp) and never reaches a limit, and LOFF stays
low. LOFF rises 72.8 us after the electrode comes off and is low again by
the return. That record was made on an earlier state of the limit cell and
has not been run again.

10 Verification status
======================

The figures of sections 4, 6, 7 and 9 come from one sign-off run of the
whole driver in the working tree of this revision, ``signoff run
signoff/ambrel.toml --only =spec``, and from ``signoff sim
signoff/ambrel.toml rld``, which ran the rld bench's three corners again
after its start was set to 50 ns steps; the generated table of section 4
is written from the first run's values with the rld rows of the second. Every row of the
two runs was met. The planted faults were run in the sign-off run before, with the
operating points as they are now and the rld bench at 100 ns steps, and
each was caught. ``.ci/run`` on a clean clone with an empty HOME then
passed in 37 minutes on 8 cores, over the 30 minutes that CI aims
for: every configuration ended in SIGNOFF PASS, and the tables of section
4 equalled its own.

Every operating point of these runs is the last state of a 300 us
transient from zero (the comment at the head of ``signoff/ambrel.toml``,
and design failures, note 27), because Newton's search failed with the
limit in place and a failed search left NaN behind. The kit's MOS model can
return NaN in such a start as well: the decks that the sign-off runs do
not meet it, and ngspice repeats them exactly, but a change of a deck can
meet it again, as the rld bench did.

``.ci/run`` builds the layouts, runs ``make test`` (known-answer cases of the
project's measurements, its rule script, the GDS fix, the model bench's
measurements, the model and the datasheet scripts), then ``signoff run`` on
each configuration in ``signoff/``. The planted faults are listed below.

==========================  ========================================
Configuration               Planted faults
==========================  ========================================
signoff/ambrel.toml         start-up device left out of the drawn
                            bias (fails startup); last R2 segment
                            wired past its neighbour (fails
                            model_gain); LIM's gate fed by SRC
                            where it needs SRC_B (fails
                            limit_linear)
signoff/ambrel_bias.toml    none
signoff/ambrel_stage1.toml  half of the pair drawn on INP (fails
                            LVS)
signoff/ambrel_stage2.toml  none
==========================  ========================================

The project's own rows are the power-up of the shifters with VDD12 absent,
start-up on a steady supply and under mismatch (as a yield), the right-leg
loop's margin, the follower into 230 pF, the ring after a kick into the
body, WAKE at the rld bench's operating point, the noise of a lone rhigh
against 4kTR (so that the noise row cannot pass on silent resistors), the
model's gain, the rule counts of the drawn cells, and the limit and
lead-off rows of section 6.

Runs outside CI were made once and are recorded with their commands:
``make mismatch`` (``mismatch.rst``), ``make crossings`` (``crossings.rst``),
``make inn-sweep`` (``sweeps.rst``) and ``make ecg`` (``ecg.rst``). The
limit and lead-off parts of ``make mismatch`` and ``make crossings`` have not
been run on the cells as they now are, and the other records in those files
date from before the limit; ``ecg.rst`` was made on an earlier state of the
limit cell.

Open items are kept in ``signoff/pending``, which CI prints. It holds the
four cells that are still schematics (the limit, the lead-off flag, the
ladder and the shifters), which the next step draws, the two records of
the limit outside CI that were not run, CI's time, which exceeds 30
minutes on 8 cores, and the repairs of the design review's eighth round
that have not landed (the hold through a series resistance, and operating
points from ngspice's own search with their bench); it holds no row of the
specification. Not
checked at all are the model's right-leg dynamics and wake-up against the
transistors, a body or cable capacitance above 230 pF, a series resistance
at OUT above 150 Ohm, and a soft fault at OUT in CI (one run per corner
outside CI, section 6.1).

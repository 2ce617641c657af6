.. ---------------------------------------------------------------------------
.. ecg.rst    one second of ECG common mode on the model
.. ---------------------------------------------------------------------------

==================================
One second of ECG common mode
==================================

The real-number model runs the driver for one second in the right-leg loop,
with mains on the body, baseline wander in the front end's common-mode sense
and ripple and droop on VDD33. The reference electrode comes off the skin at
0.5 s and is put back at 0.7 s. The model's parameters come from the model
bench at typ, so the run is as good as the model bench's agreement at that
corner (3.5 % on the 1 % settling time of the 100 mV step). The run recorded
here was made on an earlier state of the limit cell, before the seventh
review round changed its modes' release and hold, and has not been run
again.

1 Set-up
========

The loop is the one of the rld bench, closed, and the electrode comes off as
in the loff bench. The cases of the run are listed below.

=============================  ================================================
Part                           Value
=============================  ================================================
Electrode                      51 kOhm in parallel with 47 nF, OUT to body
Body                           220 pF to VSS, 2 pF to 230 V rms at 50 Hz
Front end                      unity buffer from the body to CMS, 10 kOhm source
Baseline wander                30 mV peak at 0.5 Hz, added to the sensed body
VDD33                          3.30 V falling linearly to 3.25 V over the second
Ripple on VDD33                100 mVpp square at 20 MHz
Reference                      VDD33 / 2 through 10 kOhm
Gain                           -40 (G40 high), EN high from the start
Electrode off                  skin contact open from 0.5 s to 0.7 s
Passive case                   the same body on its electrode to mid-rail
=============================  ================================================

The model steps at 50 ns. It drives OUT as a Norton source, behind 1/gm6
while the amplifier is linear, and at I_LIM in the direction of its push
while it is saturated, until OUT reaches its output limit. The OUT node and
the electrode's skin side are solved by backward Euler with the electrode.
While the contact is open the body keeps only its two capacitors, and the
skin side hangs from OUT through the electrode. The electrode keeps its
charge when the contact closes, so the body takes the skin side's voltage at
once. The front end stays a unity buffer while the body is off, as in the
loff bench, so CMS then swings beyond the rails.

The 20 MHz square cannot be stepped, so it enters through the model's ripple
transfer (the ripple bench's output over its supply, peak to peak) as a band
around OUT. The 1 kHz supply transfer carries the droop. The 50 Hz amplitude
on each body is taken from 0.1 s to 0.5 s, before the electrode comes off,
with a Hann window, so the wander does not leak into it. LIM and LOFF are
written at every step where either changes.

2 Results
=========

The run below was made with ``make ecg``, which runs ``signoff sim
signoff/ambrel.toml model --corner typ`` (extracted bias and stages,
schematic ladder, shifters, limit and lead-off cell) and then ``python3
model/ecg.py`` on its parameters. Every figure is from the model at typ. The
model's limit and deglitch parameters in this run were 31.4 uA
sourcing, 31.6 uA sinking, 15.9 us to rise and 16.8 us to fall.

2.1 Electrode in place
----------------------

The figures up to 0.5 s are listed below.

=============================  ==========  =====================================
Figure                         Value       Note
=============================  ==========  =====================================
50 Hz on the passive body      8.31 mV     peak
50 Hz on the driven body       0.201 mV    peak
Reduction at 50 Hz             32.3 dB     passive over driven
OUT lowest                     1.598 V     ripple band included, after WAKE
OUT highest                    1.659 V     ripple band included, after WAKE
Ripple band at OUT             4.28 mVpp   from 100 mVpp at 20 MHz
Time at an output limit        0 ms        no saturation
Time with LOFF high            0 ms        LOFF low throughout
=============================  ==========  =====================================

OUT moves by 40/41 of the wander, opposite to it, and the body moves with
OUT, so the front end's common mode moves by 1/41 of the wander. The range
also holds the droop of mid-rail (25 mV) and the ripple band. The driver stays
about 1.6 V from either limit, so the wander could grow to about 1.6 V peak
before OUT saturates.

The mains reduction is unchanged from the record made before the removal was
added, which read 32.3 dB from 0.5 s to 1 s. The ripple band has grown from
2.12 mVpp, because the ripple bench now reads a transfer of 0.0428 (0.0212
before) with the limit cell on D2 and PB2, and OUT's range has widened with
it.

2.2 Electrode off and back
--------------------------

The figures of the removal are listed below.

====================================  ==========  ==============================
Figure                                Value       Note
====================================  ==========  ==============================
Removal to LOFF high                  72.8 us     LIM high after 57.0 us
LOFF high, 0.5 s to 0.7 s             99.0 %      share of the window
LIM high, 0.5 s to 0.7 s              99.0 %      share of the window
Return to LOFF low for good           0 us        LOFF low 26 us before
LOFF after the return                 low         to the end of the run
OUT lowest, electrode off             0.2 mV
OUT highest, electrode off            3.237 V
Body lowest, electrode off            -1.322 V
Body highest, electrode off           4.539 V
Run time of the model                 266 s       one core, Icarus 13
====================================  ==========  ==============================

With the electrode off, OUT no longer reaches the body and the loop is open.
Mains then swings the body by 2.93 V peak (2 pF against 222 pF), and the
amplifier, at -40 on the sensed body, saturates at one limit or the other
except near each zero crossing of mains. There LIM drops for 101 us, twice a
period. LOFF drops for 100 us at each crossing, one deglitch time later,
because the deglitch rises and falls in about the same time. The removal at
0.5 s falls on a zero crossing, so the amplifier saturates only once the body
has moved about 50 mV, 57.0 us later, and LOFF follows 15.9 us after that.

The return at 0.7 s falls on a zero crossing too, so LIM and LOFF had
already fallen. The electrode then pulls the body from 1.59 V to OUT's
level within one step, and the loop holds it from there without saturating,
so LOFF stays low to the end of the run.

3 Against the transistors
=========================

The rld bench reads the same reduction from an AC run of the transistors
(``cm50_db``). At typ it read 32.32 dB in the sign-off run recorded in the
datasheet, and the model reads 32.35 dB here. Both are near 20 log 41,
because at 50 Hz the electrode's 51 kOhm carries the mains current and the
loop holds the body to 1/41 of what a passive electrode leaves. The figure
therefore checks the model's gain and its loop closure, and not its pole.

The loff bench takes the electrode off the transistors from 6 ms to 30 ms and
reads the share of time for which LOFF is high and the time from the return
until LOFF stays low. The model's record was not compared with it.

The model must not be used for the right-leg loop's margin. Its amplifier
has one pole and drives OUT behind 1/gm6, so the load's pole is in its loop,
but the mirror's pole and zero are left out and each 50 ns step adds a
delay worth about 8 deg at the loop's crossover. The loop's margin is held
on the transistors by the rld bench at every corner.

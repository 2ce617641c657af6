.. ---------------------------------------------------------------------------
.. ecg.rst    one second of ECG common mode on the model
.. ---------------------------------------------------------------------------

==================================
One second of ECG common mode
==================================

The real-number model runs the driver for one second in the right-leg loop,
with mains on the body, baseline wander in the front end's common-mode sense
and ripple and droop on VDD33. The model's parameters come from the model
bench at typ, so the run is as good as the model bench's agreement at that
corner (3.4 % on the 1 % settling time of the 100 mV step).

1 Set-up
========

The loop is the one of the rld bench, closed. The cases of the run are listed
below.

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
Passive case                   the same body on its electrode to mid-rail
=============================  ================================================

The model steps at 50 ns, and drives OUT behind 1/gm6 into the cable and
electrode. The OUT and body nodes are solved by backward Euler with the
electrode. The 20 MHz square cannot be stepped, so it enters
through the model's ripple transfer (the ripple bench's output over its
supply, peak to peak) as a band around OUT. The 1 kHz supply transfer
carries the droop. The 50 Hz amplitude on each body is taken over the last
0.5 s with a Hann window, so the wander does not leak into it.

2 Results
=========

The run below was made with ``make ecg``, which runs ``signoff sim
signoff/ambrel.toml model --corner typ`` (extracted bias and stages,
schematic ladder and shifters) and then ``python3 model/ecg.py`` on its
parameters. Every figure is from the model.

=============================  ==========  =====================================
Figure                         Value       Note
=============================  ==========  =====================================
50 Hz on the passive body      8.31 mV     peak
50 Hz on the driven body       0.202 mV    peak
Reduction at 50 Hz             32.3 dB     passive over driven
OUT lowest                     1.598 V     ripple band included, after WAKE
OUT highest                    1.658 V     ripple band included, after WAKE
Ripple band at OUT             2.12 mVpp   from 100 mVpp at 20 MHz
Time at an output limit        0 ms        no saturation
Run time of the model          171 s       one core, Icarus 13
=============================  ==========  =====================================

OUT moves by 40/41 of the wander, opposite to it, and the body moves with
OUT, so the front end's common mode moves by 1/41 of the wander. The range
also holds the droop of mid-rail (25 mV) and the ripple band. The driver stays
about 1.6 V from either limit, so the wander could grow to about 1.6 V peak
before OUT saturates.

3 Against the transistors
=========================

The rld bench reads the same reduction from an AC run of the transistors
(``cm50_db``). At typ it reads 32.32 dB in the sign-off run of
``signoff/ambrel.toml`` on the extracted core, and the model reads 32.31 dB,
0.01 dB less. Both are near 20 log 41, because at 50 Hz the
electrode's 51 kOhm carries the mains current and the loop holds the body to
1/41 of what a passive electrode leaves. The figure therefore checks the
model's gain and its loop closure, and not its pole.

The model must not be used for the right-leg loop's margin. Its amplifier
has one pole and drives OUT behind 1/gm6, so the load's pole is in its loop,
but the mirror's pole and zero are left out and each 50 ns step adds a
delay worth about 8 deg at the loop's crossover. The loop's margin is held
on the transistors by the rld bench at every corner.

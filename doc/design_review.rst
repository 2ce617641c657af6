.. ---------------------------------------------------------------------------
.. design_review.rst    review findings and the runs that cover them
.. ---------------------------------------------------------------------------

====================
Ambrel design review
====================

1 First round, the plan
=======================

The plan was reviewed before any design work by readers who had no part in
it. The table below gives each finding with its failing case, its severity,
the fix as it stands in the design and the run that covers it. Unless a row
says otherwise, figures come from ``signoff run signoff/ambrel.toml`` with
the bias generator and both stages drawn and extracted, as made by
``.ci/run``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A weakly inverted pair fed from a strong-inversion constant-gm core makes
       GBW span 0.86 to 5.6 MHz while p2 moves 0.72 to 1.53 times, so the
       follower margin falls to 47 to 54 degrees at fast_hot.
     - serious
     - The bias core runs near weak inversion, so Iref is n UT ln(4)/R and the
       pair, fed from it, has gm1 near Iref/(n UT), which follows 1/R. GBW
       now spans 0.29 to 0.73 MHz from slow_cold to fast_hot.
     - follower bench at every corner in CI, printing gm1, gm6 and GBW from
       stage probes that read only nets between cells.
   * - R2
     - At fast_hot and gain -10, 4 pF of C(INN) against 62.5 kOhm puts a pole
       near crossover and the loop margin reads 52 degrees.
     - serious
     - A 0.6 pF Clead across R1, and GBW lowered for the right-leg loop. The
       pair grew to 3200 um^2 a device for the offset, so C(INN) is near
       3.5 pF.
     - loop bench at every corner in CI (79.2 degrees at -10, fast_hot), and
       ``make inn-sweep``: at fast_hot the margin at -10 falls from 79.2 to
       74.3 degrees with 4 pF added to SUM, and to 66.8 degrees with Clead
       removed as well.
   * - R3
     - A low-noise mirror has its pole near GBW, which the margin budget left
       out.
     - serious
     - The mirror is 44/18 um at 7 uA a side, with its pole at 3.3 GBW at
       fast_hot. The stage 1 configuration holds the pole over gm1 to the
       figure that keeps 3 GBW with Cc at its bcs low.
     - the stage 1 probe of the follower bench at every corner in CI
       (2.36 MHz at fast_hot, extracted), and the row mirror_pole of
       ``signoff/ambrel_stage1.toml`` on its stages bench.
   * - R4
     - A minimum-width Rin has sigma(gain) near 1.2 %, and each rhigh shifts by
       its own sigma in the mismatch library, so the worst of ten samples
       reaches -6.9 %.
     - serious
     - One rhigh width (1 um) everywhere, Rin as eight strings and R1 as two,
       segments centred between slow_cold and fast_hot.
     - gain rows with ten samples at every corner in CI, and ``make
       mismatch``, which runs the ladder alone on 100 samples.
   * - R5
     - Doubled overdrive at fast_hot takes the output devices out of saturation
       at the endpoints, and the slope error reaches 5.2 %.
     - serious
     - Stage 2 runs in moderate inversion, and the open-loop gain at both
       endpoints stays above 97 dB at fast_hot.
     - gain bench at every corner in CI, printing the open-loop gain at each
       endpoint. The saturation margins of the output devices were read from
       device probes, which extraction removes.
   * - R6
     - With the load returned to mid-rail a dead driver passes the start-up
       row by itself.
     - serious
     - A second case returns the load 100 mV below mid-rail, and the figure is
       the later of the two cases.
     - start-up bench at every corner in CI, and the planted fault that leaves
       the start-up device out of the drawn bias.
   * - R7
     - The start-up budget left out the ramp and the slow_cold GBW, and the
       output PMOS could kick OUT while D2 is clamped.
     - serious
     - Only PB1 is pulled by the start-up device. PB2 follows through the core,
       after the D2 clamp has been released by EN. Start-up now settles at
       gain -10 while WAKE is high (R15).
     - start-up bench at slow_cold in CI, printing the bias 95 % time (read
       from the tail's gate drive) and the output error at 10 us.
   * - R8
     - With VDD12 absent nothing sets the shifters' latches, so the driver can
       enable with the core off.
     - serious
     - Each shifter has a VDD12 detector that clamps OUT low, and a weak keeper
       that holds OUT low while the detector is still coming up.
     - power-up bench at every corner in CI, with two project rows.
   * - R9
     - Random offset times 41 can leave the 15 mV band of the start-up row.
     - moderate
     - Start-up under mismatch is a project row at typ, as a yield (R13).
     - start-up bench with 30 mismatch samples at typ in CI.

2 Second round, the landed circuit
==================================

The landed circuit was read as a design review reads it, and the revised
plan was given to one reader who had no part in it. The table below gives
these findings with the fix and the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R10
     - In the right-leg loop (51 kOhm || 47 nF electrode, body 200 pF,
       unity buffer into CMS's 10 kOhm) the landed driver oscillates near
       0.4 MHz.
     - serious
     - GBW lowered, gm6 raised, CARM of 9.6 pF across Rin and the wake-up
       hold (R15). The worst of the four loop cases reads 50.9 degrees at
       fast_hot.
     - rld bench at every corner in CI with three project rows: the loop
       margin, the follower into 230 pF (55.0 degrees at fast_hot) and the
       ring after a kick into the body (0.0004 mVpp).
   * - R11
     - Rz gm6 was 3.4 where the specification places Rz near 1/gm6.
     - moderate
     - Rz is sixteen rhigh units of the bias resistor's width, and gm6 was
       raised before Rz was moved (R16). Rz gm6 reads 1.01 at typ, 1.04 at
       slow_cold and 0.94 at fast_hot.
     - follower bench at every corner in CI, and the row rz_gm6 of
       ``signoff/ambrel_stage2.toml`` on its stages bench.
   * - R12
     - The worst of ten gain-error samples was 4.60 % at slow_cold, so a
       3-sigma part read about 5.2 %.
     - serious
     - Rin and R1 areas doubled, segments centred (attempts in
       ``doc/attempts``).
     - ``make mismatch``: worst of 100 samples 4.41 % at slow_cold (-10) and
       4.27 % at fast_hot (-40).
   * - R13
     - The start-up yield of 1.0 held on its seed set only, with an output
       offset sigma near 12 mV.
     - serious
     - The pair at 3200 um^2 a device, the tail and Cc raised together so the
       mirror's share falls, and the yield row on 30 samples.
     - start-up bench with 30 samples at typ in CI, and ``make mismatch``
       for the offset sigma over 100 samples (``doc/mismatch.rst``).
   * - R14
     - A shorted electrode draws 4.4 mA from VDD33 and 0.08 mA into VSS.
     - moderate
     - Both currents are printed as datasheet figures. With the stronger
       output stage they are now 45.8 mA and 0.21 mA at typ, so the
       datasheet's series resistor matters more.
     - supply bench at every corner in CI, which ends with both shorts.
   * - R15
     - With start-up resting on GBW the right-leg loop cannot hold within the
       current limit.
     - serious
     - WAKE from the bias cell, from EN until an rhigh and cap_cmim timer has
       run after Iref is up, holds the gain switch closed. WAKE falls at
       34.8 us at slow_cold, and start-up reads 33.0 us there.
     - start-up bench at every corner in CI, printing WAKE's fall and OUT's
       step at it.
   * - R16
     - Moving Rz to 1/gm6 on the landed amplifier drops the follower margin at
       fast_hot to about 43 degrees.
     - serious
     - gm6/gm1 raised first (17.5 at fast_hot), then Rz moved.
     - follower bench at fast_hot in CI (68.5 degrees).
   * - R17
     - The 22 pF body case is worst at fast_hot, not at slow_cold.
     - moderate
     - Both body values are held at every corner.
     - rld bench at every corner in CI.
   * - R18
     - Clead, the arm capacitor and the SUM route stay undrawn, so C(SUM) is
       never extracted.
     - moderate
     - The SUM wire carries a 30 fF estimate for about 200 um of route,
       written beside it in the ladder, and the sweep below brackets it.
     - rld and loop benches with the estimate, and ``make inn-sweep``.

3 Third round, the redesign
===========================

The changes of this round were given, with the measured figures of the
driver with its core extracted, to one reader who had no part in them. The
table below gives the findings and what was decided.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - decision
     - covered by
   * - R19
     - The right-leg rows hold with only the electrode between OUT and the
       body. 150 Ohm in series with 220 pF of body leaves about 45 degrees at
       fast_hot, and a 72 kOhm patient resistor about 7 degrees.
     - serious
     - The application is bounded. A loop that tolerates tens of kOhm in
       series must cross below a few kHz, which costs about 15 % of the 50 Hz
       gain that the function row holds to 5 %. The datasheet states the
       bound.
     - rld bench at every corner in CI, printing the margin with 150 Ohm in
       series at OUT: 46.0 degrees at fast_hot.
   * - R20
     - The bench's front end is an ideal buffer. A common-mode path with a
       1 MHz pole leaves about 27 degrees at fast_hot.
     - serious
     - The datasheet states the least common-mode path bandwidth, 5 MHz.
     - rld bench at every corner in CI, printing the margin with a 5 MHz pole
       in the front end: 45.6 degrees at fast_hot.
   * - R21
     - A short to VDD33 draws 45.8 mA at typ, limited only by the output
       device once the series resistance is bounded.
     - moderate
     - An output current limit stays the later mode of R14. The datasheet
       gives both short currents.
     - supply bench at every corner in CI.
   * - R22
     - The plan gave Rin as 1950 um^2, half what eight strings of the unit
       width take.
     - minor
     - The plan and the ladder's comment now give about 3900 um^2.
     - ladder bench in ``make mismatch``: Rin sigma 0.09 % over 100 samples

4 Fourth round, the model
=========================

Section 8 of the plan, with the model's structure and its parameter runs,
was given with the specification to one reader who had no part in it. The
reader worked by hand and ran nothing. The table below gives the findings
and what was decided.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - decision
     - covered by
   * - M1
     - The model's amplifier had an ideal voltage output, so in the
       right-leg loop it left out the output pole gm6 over 230 pF, near the
       crossover, and overstated the loop's margin by tens of degrees.
     - serious
     - The model drives OUT as a source behind 1/gm6 from the stage probes,
       so the load's pole is in its loop. The mirror's pole and zero stay
       out, so the model's loop is better damped than the transistors'. The
       loop's margin is held on the transistors only, and the datasheet
       says so.
     - rld bench at every corner in CI
   * - M2
     - The 100 mV step at -40 crosses near 10 kHz, so it cannot see the
       parameters that set the right-leg loop near 0.4 MHz.
     - serious
     - Holds, and no second comparison was added. The reader's estimate
       that the arm network moves the step by 1.5 % took C(SUM) as 2 pF
       alone. The 9.6 pF arm capacitor across Rin puts a pole near 184 kHz,
       and the model bench at typ measured 11.2 % without the arm network
       and 2.9 % with it.
     - model bench at every corner; datasheet, model section
   * - M3
     - The 10 kOhm source against C(SUM) is a mode near 20 ns, which a
       forward step of 50 ns makes diverge, and each step of delay between
       model and testbench costs phase in the right-leg loop.
     - moderate
     - The arm and the OUT and body nodes are solved by backward Euler,
       so no mode diverges. One step of delay stays between the model and
       its testbench, about 8 degrees at the 0.43 MHz crossover at typ with
       the ECG run's 50 ns step. The step comparison runs at 10 ns.
     - model_case tests of the model's first-order step and its limits
   * - M4
     - The startup bench times the bias from the start of a 10 us supply
       ramp, so the model's wake-up is wrong for EN rising on a steady
       supply, and the model's wake-up is never compared.
     - moderate
     - Holds. The model now takes the bias start and the WAKE hold from a
       new enable bench, with EN rising on a steady supply, as the ECG run
       and a duty-cycled user raise it. The model's wake-up is still not
       compared with the transistors.
     - enable bench at every corner in CI
   * - M5
     - Whether the R2 fault is caught depends on the segment size.
     - minor
     - The fault removes one of twelve segments of R2 (6.3 % of R1 and R2).
       It fails model_gain at typ and fast_hot and not at slow_cold, and one
       failing corner catches it.
     - the fault in signoff/ambrel.toml
   * - M6
     - make ecg had no defined inputs, corner, figures or trace size.
     - moderate
     - make ecg runs the model bench at typ through signoff, then the model.
       It prints its figures and writes a trace every 20 us under build/.
       The run is recorded in doc/ecg.rst.
     - make ecg
   * - M7
     - The 20 MHz ripple is only a band added at OUT, taken into the ripple
       bench's 10 pF load, and no rectified shift of OUT's mean is carried.
     - minor
     - Holds. The datasheet quotes the band into the ripple bench's load,
       and the model carries no mean shift.
     - datasheet, model section
   * - M8
     - The ladder and slew benches were not in the bench table, and C(SUM)
       from the stage probes misses the ladder's share at SUM.
     - minor
     - The bench table lists the ladder, slew and step benches. The
       ladder's share, near 0.3 pF against 3.5 pF of pair, is left out.
     - model bench at every corner in CI, which runs the three benches
   * - M9
     - Slew and limits come from the 10 pF and 100 kOhm load, not the
       electrode's.
     - minor
     - The datasheet names the bench load.
     - datasheet, model section; slew bench inside the model bench

5 Fifth round, supply tracking of the bias
==========================================

The capacitors added to the bias generator for the PSRR at 1 MHz (27 pF
from PB2 to VDD33, 7.7 pF from NB to VSS, architecture section 3) were given
with the specification and the plan to one reader who had no part in them.
The reader worked by hand and with a stand-in bias of its own in ngspice.
The table below gives the findings and what was decided.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - decision
     - covered by
   * - B1
     - PB2 must fall by XP3's source-gate voltage against 27 pF on the
       current of XN3 alone. With a third of the typ current at slow_cold
       the stand-in's output PMOS is up only 33 us into a 10 us ramp, and
       start-up ends near 58 us. On a steady supply the WAKE timer would run
       before stage 2 can source.
     - serious
     - Does not hold on the design. XN3 carries two units (5 uA at typ),
       and the startup bench on the drawn and extracted bias reads 33.1 us
       at slow_cold against 33.0 us before, with WAKE falling after OUT is
       in the band at every corner. A new bench raises EN on a steady
       supply and reads 25.3 us at slow_cold, with WAKE falling 28.7 us
       after EN. That case is now a project row.
     - startup bench and startup_steady row (enable bench) at every
       corner in CI
   * - B2
     - At disable the output devices turn off at different times, and the
       larger PB2 capacitor could leave a kick at OUT.
     - minor
     - The enable bench reads the step when EN falls: OUT moves 0.60 V at
       slow_cold into 10 pF and 100 kOhm before it floats back to
       mid-rail. It dips, so the output NMOS is the later one. Into the
       electrode's 47 nF and a 220 pF body this is near 25 mV on the body.
       The datasheet gives it, and no row judges it.
     - enable bench, printed at every corner in CI

The reader also checked and found holding: the 20 MHz ripple on PB2
(smaller with the larger capacitor), the noise row (the new poles lie in the
hundreds of kHz), PSRR at 1 kHz, the bias core's own loop, the start-up
device's firing with NB held low, and the capacitors' voltage (about 1 V),
leakage and area.

6 Sixth round, the second version
=================================

The signed-off driver was reviewed again from its netlists, benches and
held-out use cases, and the plan of the second version (the output current
limit and the lead-off flag, architecture section 7) was given, with the
specification and the measured figures, to one reader who had no part in
it. The reader worked by hand from the kit's files and ran no simulation.
V1 to V5 are that reader's findings, V6 to V8 come from the runs. The plan
was fixed, and no requirement was eased. The figures below come from
the sign-off run of this revision made in the working tree (datasheet
section 10; schematic of the limit and the lead-off cells, bias and both
stages drawn and extracted).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - decision
     - covered by
   * - V1
     - Replicas of M6 and M7 with fixed drains misread the output current
       by gds times the distance of OUT from their drain voltage, 28 uA at
       typ and 43 uA at fast_hot at the ends of the output range, so a
       current threshold low enough for a 50 uA limit engages inside the
       range and the modes cycle. A holding replica at 0.5 V of drain
       against M6's 3.6 V raises the held current by about 37 %.
     - serious
     - The limit engages on saturation only, a coarse window on D2 (I6
       below I7/2 or above 2 I7 plus about 2 I_LIM). The sinking replica's
       drain hangs one PMOS Vgs below OUT, so its DIBL follows M6 in every
       sink fault. The modes let go on the fault's end and not on a load
       (design failures, note 22).
     - gain bench: LIM at both ends of the output range on the ramp and at
       fresh operating points, at most 7.5e-06 % (fast_hot sample 8); limit bench: the short to VDD33
       within 2.0 % of the other faults.
   * - V2
     - At N = 10 the replicas' mismatch is about 5.2 uA sigma at fast_hot,
       which leaves no room between an 18 uA engagement and a 50 uA limit.
     - serious
     - As V1, and the held current comes from replicas carrying I_LIM/N,
       whose error scales with I_LIM.
     - limit bench on ten samples at every corner in CI (limit_current
       43.4 uA at fast_hot sample 9, limit_floor 22.9 uA at slow_cold sample 7), and 100 samples at slow_cold and
       fast_hot outside CI (``mismatch.rst``).
   * - V3
     - With VDD33 absent and VDD12 up, the LOFF inverter's PMOS pulls LOFF
       to VDD12, a false flag on every power-up.
     - moderate
     - An hv NMOS gated by VDD33 in series with the pull-up, and an hv NMOS
       on LOFF turned on from VDD12 while VDD33 is absent.
     - power_up bench (loff_power at most 0.0028 % of VDD12) and deglitch bench at every
       corner in CI.
   * - V4
     - The reference's spread was wrong: Vgs/R spans about 1.67 times over
       the locked corners and 1.9 times at the crossings.
     - moderate
     - Budgeted at 1.9 times and centred near 30 uA.
     - limit bench at every corner in CI (held 24.3 to 41.2 uA nominal over the
       three corners) and at the crossings outside CI (``crossings.rst``).
   * - V5
     - At gain -40 a sense 100 mV off REF asks OUT to move 4 V, so after
       the fault is removed the driver stays saturated and recovery never
       ends.
     - moderate
     - The sense returns to REF as the fault is removed, and the short at
       mid-rail runs in both directions.
     - limit bench, limit_recovery at every corner in CI, at most 100.6 us (slow_cold).
   * - V6
     - A short to VDD33 drew 45.8 mA at typ and a short to VSS 0.21 mA, and
       the loop tolerates only 150 Ohm in series, so the protective
       resistor for a patient's limits cannot be fitted.
     - serious
     - The output current limit (architecture section 7).
     - limit bench and its rows at every corner in CI.
   * - V7
     - ``make typ``, the README's main job, exited 2 on a fresh clone,
       because it simulated the drawn cells before any layout was built.
     - moderate
     - Every make target builds what it simulates, and the README's "Use"
       section opens with the main job and the tests.
     - ``make typ`` and ``make test`` run once on a fresh clone with an
       empty HOME: both exited 0 on a clone of an earlier commit of this revision, before the last changes of the limit; ``make typ`` took 16 minutes, and ``make test`` passed every case. They were not run again on the last commit.
   * - V8
     - With the sense 2.5 mV off REF, start-up on a steady supply took
       64 us at slow_cold (39 us at typ), because WAKE's fall leaves a
       75 mV step that settles at the -40 loop's bandwidth. The start-up
       row holds the sense at REF, and the datasheet did not say so.
     - moderate
     - The datasheet states the start-up row's condition and gives both
       times. No row is made of the offset case.
     - enable bench, offset case printed at every corner in CI: 40.3 us at typ, 64.9 us at slow_cold, 22.3 us at fast_hot, against 12.4 us, 19.1 us, 6.9 us with the sense at REF.

The reader also checked these and found them holding: the replica's gate
adds about 0.1 pF to D2 beside 51 pF of Cc, the replica's overlap costs
about 0.2 dB of the 1 MHz stretch row, the supply current stays near
240 uA, the deglitch's spread fits 5 to 50 us, the sourcing mode engages
at enable and lets go as OUT follows its load, and the loff bench costs a
few minutes a corner.

7 Seventh round, the limit as built
===================================

The limit as built (architecture section 7 as revised, with the netlists of
the limit, the lead-off flag and stage 2) was given to one reader who had
no part in it. The reader worked by hand from the netlists and the kit's
files and ran no simulation. L1 to L3 were fixed in the cell, and the
runs named below were made on the fixed cell.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - decision
     - covered by
   * - L1
     - A sourcing load between I7/2 and 3 I7/4 (85 to 128 uA at typ, for
       example 16.5 kOhm to VSS at mid-rail) engages the sourcing mode,
       whose release threshold (I6 above I7/4) is then already met before
       the lift has lowered I7, so the mode chatters until the loop has
       driven D2 low. The engage and release thresholds overlap in I6 for
       a given I7.
     - serious
     - Fixed. The sourcing mode now holds for a minimum time after it
       engages, about 12 us at typ (SD charging 1.5 pF on I_REF / 8 into a
       Schmitt trigger, design failures note 26), so
       that the lift and the loop settle before the release threshold
       applies.
     - A scratch copy of the limit bench with the fault through a resistor
       (16.5 kOhm at typ, 25 kOhm at slow_cold, 9 kOhm at fast_hot),
       once per corner outside CI: at typ and slow_cold the mode engaged
       once, held 30.5 and 24.4 uA with LIM high without a break from
       20 us into the fault to its end, and let go after it; at fast_hot
       the 9 kOhm fault drew 183 uA and left the amplifier linear, so no
       mode engaged (datasheet section 6.1).
   * - L2
     - On engaging the sinking mode the clamp holds D2 near 0 V for about
       2 us; stage 1 then needs 52 pF times the held D2 over its tail
       current to bring D2 back, about 6.8 us at slow_cold with the tail at
       its budget floor, against the clamp detector's delay of about 7.5 us
       there. The delay tracks the limit's reference and the recovery the
       main bias, so the margin shrinks from typ to slow_cold.
     - serious
     - Fixed by margin: the detector's capacitor is now 2 pF, about 12 us
       at typ and 15 us at slow_cold, twice the recovery that the reader
       worked out there. The capacitor is not charged from the stage-1
       bias, and Y6's swing is not bounded.
     - Limit bench on ten samples at every corner in CI, every sinking
       case held; the margin itself is worked by hand, not measured.
   * - L3
     - With VDD33 at 3.6 V and OUT at VDD33 - 0.4 V the load alone sinks
       14 uA; with the M6 replicas' drains near 1.5 V against M6's 3.2 V,
       the sourcing mode may not let go when I_LIM is near the 20 uA floor.
     - moderate
     - Fixed: the sourcing mode lets go at I6 above I7/8, together with
       L1's hold.
     - Gain bench reads LIM at fresh operating points at both endpoints at
       the locked corners in CI; the 3.6 V crossings are not run for this
       version.
   * - L4
     - A linear sink fault carries up to I7 plus 25 times the limit's
       reference current before the limit engages, about 400 uA at
       fast_hot, not the I7 that the plan stated.
     - minor
     - The plan and the datasheet state the bound as built (section 6.1).
     - By hand from the window's sizes.

The reader also checked and found holding: no current path and no
floating node with EN low, the reference's start-up, the comparators'
polarities and logic, no engagement inside the output range with the
specification's load, the sinking replica's headroom at the mid-rail short,
the two modes never engaging together, and the lead-off flag's polarity,
deglitch and VDD33-absent hold. Not checked by the reader: the stability
of the lift and clamp loops, the centring of I_LIM, and mismatch beyond
sigma estimates.

8 Eighth round, the limit held through any fault path
=====================================================

The landed limit and lead-off flag were run in held-out use cases at three
corners, and ngspice's own operating-point search was tried on the whole
driver (W1 to W4). The revised plan was then read by one reader who had no
part in it and worked by hand (W5 to W9). A rebuild of the limit that
answers them was made and run on schematics with ``signoff sim``, but it
has not landed (design failures, notes 28 to 37), so every fault below is
still open in the netlists of this revision.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - decision
     - covered by
   * - W1
     - Through 10 kOhm to mid-rail, sense 100 mV above REF, M6 pulls OUT
       to 2.4 mV before the sinking mode engages; the holding replica's
       mirror, powered from OUT, has no headroom and the driver sinks
       181 uA at typ (1.6 mA through 1 kOhm).
     - serious
     - Open. The rebuild runs mirror and clamp from VDD33 and holds the
       replica's drain about 0.1 V above OUT through a cascode (failures,
       note 28); it held 22.0 to 45.6 uA in the four series faults at the
       three corners, nominal devices.
     - Not in CI: the limit bench's series faults and the row
       limit_series are in the rebuild (``signoff/pending``).
   * - W2
     - The search (Newton, gmin stepping, source stepping) fails on the
       whole driver at slow_cold and fast_hot, and the 10 us fallback
       starts the bias off or a mode engaged.
     - serious
     - Open. The rebuild removed every self-hold and four causes that the
       search met (failures, notes 29 to 32); its operating-point bench
       converged at every corner on ten samples in one state, but the
       search still failed in other decks at slow_cold (note 37).
     - Not in CI: the operating-point bench and row op_match are in the
       rebuild; CI's operating points are still 300 us transients.
   * - W3
     - A 300 us transient for every operating point takes CI to 37
       minutes, is fragile, and raises the ring row to 0.14 mVpp.
     - moderate
     - Open with W2. In the rebuild the rld bench read 0.0004 mVpp at
       every corner from the search's operating point.
     - CI time on a clean clone.
   * - W4
     - The datasheet states 43.4 uA at most in every fault that
       saturates the amplifier, untrue for W1's faults.
     - serious
     - Fixed in the datasheet, which now names W1's faults and their
       currents.
     - Datasheet section 6.1.
   * - W5
     - A replica drain fixed at VDD33 reads M6 at 0.72 to 0.78 of its
       current at OUT = 1.3 V, more than the window allows.
     - serious
     - Taken in the rebuild: the drain follows OUT through the cascode;
       above about VDD33 - 1 V it stops at the mirror's headroom and the
       sunk current read up to 25 % high (46.1 uA at fast_hot).
     - Not in CI.
   * - W6
     - A hold charged from the window runs out once the clamp holds, so
       the sinking mode cycles.
     - serious
     - Taken in the rebuild: each hold is an output of a comparator on
       INP and INN; a hold slower than the window's fall let the mode
       chatter at a fault's onset (failures, note 33).
     - Not in CI.
   * - W7
     - A continuous limit driven by the window in proportion is a
       positive loop for sinking.
     - serious
     - Not used.
     - None needed.
   * - W8
     - The plan's bounds of a linear fault (I7/2 sourcing, I7 sinking) are
       not the circuit's.
     - moderate
     - Fixed in the datasheet and the plan, which state the bounds as
       built.
     - Datasheet section 6.1.
   * - W9
     - Read literally, the rule against self-feedback removes the sourcing
       window's release device.
     - moderate
     - In the rebuild the device was removed for another reason (failures,
       note 35).
     - Not in CI.

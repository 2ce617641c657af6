.. ---------------------------------------------------------------------------
.. design_review.rst    review findings and the runs that cover them
.. ---------------------------------------------------------------------------

====================
Ambrel design review
====================

1 Findings
==========

The plan was reviewed before any design work by readers who had no part in it.
The table below gives each finding with its failing case, its severity, the fix
in the design and the run that covers it. A finding marked *open* in the last
column waits for the corner and layout work. Figures in the fix column come
from ``signoff run signoff/ambrel.toml`` on the schematic, as made by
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
       pair, fed from it, has gm1 near Iref/(n UT), which follows 1/R. From
       slow_cold to fast_hot GBW moves 1.38 to 3.56 MHz, and gm6/gm1 falls
       only from 2.9 to 2.5.
     - follower and loop benches at all three corners in CI, printing gm1, gm6
       and GBW.
   * - R2
     - At fast_hot and gain -10, 4 pF of C(INN) against 62.5 kOhm puts a pole
       near crossover and the loop margin reads 52 degrees.
     - serious
     - The pair is sized to 800/2 um, and a 197 fF cap_cmim Clead sits across
       R1 (R1 Clead = 100 kOhm x 2 pF).
     - loop bench at every corner in CI. The sweep of C(INN) with and without
       Clead is *open*.
   * - R3
     - A low-noise mirror has its pole near GBW, which the margin budget left
       out.
     - serious
     - The mirror is 40/10 um at 10 uA, which keeps its noise current low. Its
       pole, estimated from gate capacitance, sits near 2.5 GBW, and Rz
       places a zero below p2.
     - follower bench and noise bench at every corner in CI. The AC probe of
       the mirror pole is *open*.
   * - R4
     - A minimum-width Rin has sigma(gain) near 1.2 %, and each rhigh shifts by
       its own sigma in the mismatch library, so the worst of ten samples
       reaches -6.9 %.
     - serious
     - One rhigh width (1 um) everywhere, Rin as four 360 kOhm strings
       (974 um^2), R1 and R2 centred 1.2 % high.
     - gain rows with ten samples at every corner in CI. The 100-sample run of
       the ladder is *open*.
   * - R5
     - Doubled overdrive at fast_hot takes the output devices out of saturation
       at the endpoints, and the slope error reaches 5.2 %.
     - serious
     - Both output devices keep at least 95 mV of margin at the endpoints at
       fast_hot, and the open-loop gain there stays above 86 dB.
     - gain bench at every corner in CI, printing open-loop gain and the
       margin of both output devices at each endpoint.
   * - R6
     - With the load returned to mid-rail a dead driver passes the start-up
       row by itself.
     - serious
     - A second case returns the load 100 mV below mid-rail, and the figure is
       the later of the two cases.
     - start-up bench at every corner in CI, and the planted fault that removes
       the start-up device.
   * - R7
     - The start-up budget left out the ramp and the slow_cold GBW, and the
       output PMOS could kick OUT while D2 is clamped.
     - serious
     - Only PB1 is pulled by the start-up device. PB2 follows through the core,
       after the D2 clamp has been released by EN.
     - start-up bench at slow_cold in CI, printing the bias 95 % time and the
       output error at 10 us.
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
     - Start-up under mismatch is a project row at typ, as a yield over ten
       samples.
     - start-up bench with ten mismatch samples at typ in CI.

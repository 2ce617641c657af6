.. ---------------------------------------------------------------------------
.. psrr_1meg.rst    attempts at the input-referred PSRR at 1 MHz
.. ---------------------------------------------------------------------------

The stretch row asks at least 35 dB of input-referred rejection of VDD33 at
1 MHz and gain -40, at every corner. The psrr bench takes it as the gain
from CMS to OUT over the gain from VDD33 to OUT. Before the change below, the
project's sign-off, with the bias generator and both stages extracted, read
20.3 dB at typ, 16.8 dB at slow_cold and 24.4 dB at fast_hot. On the
schematic, ``signoff sim`` of the psrr bench read 22.3 dB, 18.7 dB and
26.3 dB. The signal gain at 1 MHz
is set by GBW, which the right-leg loop holds near 0.3 MHz at slow_cold, and
reads -15.3 dB there. The supply's gain to OUT must therefore stay below
about -50 dB.

1 Path from VDD33 to OUT
========================

At 1 MHz the ladder loop at -40 has almost no gain left, so OUT is set by
the currents that the supply pushes into the output node and by the output
impedance. A split-supply AC deck was run with ngspice on the schematic of
the landed cells at slow_cold. Its copy with every supply moving reproduces
the psrr bench's figure, and its other copies replace the gate lines of the
output PMOS (PB2) and of the stage 1 tail (PB1) by ideal sources that follow
VDD33 exactly. The table below gives the gain from VDD33 to OUT at 1 MHz.

.. list-table::
   :header-rows: 1

   * - gate lines
     - VDD33 to OUT
   * - PB1 and PB2 from the bias generator, as in the psrr bench
     - -34.0 dB
   * - PB1 ideal
     - -33.4 dB
   * - PB2 ideal
     - -51.9 dB
   * - PB1 and PB2 ideal
     - -66.7 dB

The path is the output PMOS's gate line. At 1 MHz PB2 follows only 0.962 of
VDD33, and the source-gate voltage of XM7 moves by 3.8 % of the supply. With
gm7 of 1.04 mS at 112 uA this is a current of 40 uS per volt, and the output
impedance at 1 MHz (510 ohm, near 1/gm6 through Cc) turns it into 20 mV per
volt, the -34 dB that the bench reads. The gds of XM7 (0.47 uS) and its drain
junction (50 fF, 0.3 uS at 1 MHz) are about a hundred times smaller and lie
inside the -66.7 dB floor. A longer or cascoded output PMOS cannot move the
figure. PB1 follows 0.973 of VDD33, and the tail current's change
reaches OUT through the mirror's pole (1.4 MHz at slow_cold) at about
-52 dB.

PB2 tracks poorly because the node is held weakly. Towards VDD33 it sees the
gm of XP3 (29 uS at 3.1 uA) and about 6 pF of XCB2 and the gate of XM7,
49 uS in all at 1 MHz. Against this work XN3A and XN3B, whose gate NB moves
by 1.7 % of the supply, and the gate-drain overlap of XM7 to the quiet OUT.
NB moves because the gate-drain capacitance of XN2A to XN2D and XN3A to XN3B
couples PB1 and PB2 into it, and because the error of PB1 reaches it
through XP2. By hand, NB accounts for about 0.027 of the 0.038 and the
overlap for about 0.01.

2 Capacitors on PB2 and NB
==========================

XCB2 (one 50 x 50 um cap_cmim, 3.8 pF) was replaced by three 75 x 75 um
units from VDD33 to PB2 (26 pF), and one 75 x 75 um unit (8.6 pF) was added
from NB to VSS. Both follow the supply-riding bias of the Ambrel
architecture, section 3, in which PMOS gate lines ride VDD33 and NMOS gate
lines sit on VSS. Currents, stages and the PB1 capacitor are unchanged. The
change was made on a copy of the cells.

The sizes were chosen with the split-supply deck on the schematic at
slow_cold. The table below gives the row's figure for some mixes of
capacitors.

.. list-table::
   :header-rows: 1

   * - PB2 to VDD33
     - PB1 to VDD33
     - NB to VSS
     - psrr_1meg, slow_cold
   * - 3.8 pF
     - 2.4 pF
     - none
     - 18.7 dB
   * - 3.8 pF
     - 2.4 pF
     - 8.6 pF
     - 24.7 dB
   * - 26 pF
     - 2.4 pF
     - none
     - 32.3 dB
   * - 17 pF
     - 2.4 pF
     - 8.6 pF
     - 35.9 dB
   * - 26 pF
     - 17 pF
     - 8.6 pF
     - 36.5 dB
   * - 26 pF
     - 2.4 pF
     - 8.6 pF
     - 40.4 dB
   * - 34 pF
     - 2.4 pF
     - 8.6 pF
     - 43.2 dB

A larger PB1 capacitor lowers the figure, because the remaining PB2 path and
the PB1 path reach OUT about 150 degrees apart and partly cancel. With PB1
held ideal the chosen sizes still read 36.3 dB at slow_cold, and the row
does not rest on that cancellation.

The psrr bench was then run with ``signoff sim`` on the schematic of the
changed cells at each corner. Its figures are given in the table below,
with the landed cells' schematic for comparison.

.. list-table::
   :header-rows: 1

   * - corner
     - CMS to OUT
     - VDD33 to OUT
     - psrr_1meg
     - landed cells
   * - slow_cold
     - -15.3 dB
     - -55.6 dB
     - 40.4 dB
     - 18.7 dB
   * - typ
     - -11.8 dB
     - -53.4 dB
     - 41.6 dB
     - 22.3 dB
   * - fast_hot
     - -7.7 dB
     - -50.1 dB
     - 42.4 dB
     - 26.3 dB

The other benches were run with ``signoff sim`` on the schematic of both
sets of cells at the three corners, nominal, and the start-up bench also
with 30 mismatch samples at typ. The table below gives each row at its
worst corner.

.. list-table::
   :header-rows: 1

   * - row
     - corner
     - landed cells
     - capacitors on PB2 and NB
   * - psrr_1k
     - slow_cold
     - 100.3 dB
     - 100.3 dB
   * - pm_follower
     - fast_hot
     - 68.6 deg
     - 68.6 deg
   * - pm_loop_g10
     - fast_hot
     - 79.1 deg
     - 79.1 deg
   * - pm_loop_g40
     - fast_hot
     - 83.4 deg
     - 83.4 deg
   * - gain_error_g40, nominal
     - fast_hot
     - 4.10 %
     - 4.10 %
   * - rld_margin
     - fast_hot
     - 51.0 deg
     - 51.0 deg
   * - rld_follower
     - fast_hot
     - 55.0 deg
     - 55.1 deg
   * - ripple_20meg
     - slow_cold
     - 1.06 mVpp
     - 1.87 mVpp
   * - startup
     - slow_cold
     - 32.5 us
     - 32.3 us
   * - startup_mismatch
     - typ
     - 0.93
     - 0.97
   * - bias_startup
     - slow_cold
     - 6.7 us
     - 8.1 us
   * - supply_current
     - typ
     - 217.9 uA
     - 217.9 uA
   * - noise
     - fast_hot
     - 1.67 uV rms
     - 1.67 uV rms

The gain error at -10, the function, power-up and disabled-current rows
stayed where they were, far inside their limits. The ripple row rose at every corner (1.66 to 1.87 mVpp
against 1.06 to 1.34 mVpp) and stays far under its 10 mVpp limit. An AC run
at 20 MHz gives the changed cells 1.4 dB less supply gain. The rise
therefore comes from the harmonics of the square wave's edges, and its cause
was not traced further. The rld rows come
from a copy of the rld bench that adds only a ``.nodeset`` for WAKE low and
the timer node high. Unchanged, that bench's operating point fell back to
ngspice's transient operating point with WAKE high for the changed cells at
slow_cold, and with WAKE near 2 V for the landed schematic at fast_hot. Its
-40 copies were then judged with the gain switch closed. In the copy rld_ring reads
0.0004 mVpp at every corner but 0.096 mVpp for the changed cells at
fast_hot, where the transient's operating point still fell back, against
a limit of 1 mVpp.

The change adds about 20,000 um^2 of cap_cmim to the bias generator. Gain
error and PSRR under mismatch were not run on this copy. The row is met on
the schematic at all three corners without breaking another row, and the
change was taken into the design.

3 Drawn and extracted
=====================

The capacitors were drawn in the bias generator's layout as rows of
25 um cap_cmim units above the timer capacitor: XCB2 became 27 pF (four
units as before and 24 more, 17,500 um^2) and XCNB 7.7 pF (eight units,
5,000 um^2). With every new unit's bottom plate on PB2, ``signoff sim`` of
the psrr bench on the extracted bias read 31.0 dB at slow_cold against
40.2 dB on the schematic of the same sizes. The extraction put 198 fF from
PB2 to VSS, most of it the bottom plates' load to the substrate, and that is
0.7 % of the capacitor PB2 rides on. The added units were turned over, with
their bottom plates on VDD33, and the extracted load fell to 85 fF. The
sign-off run of ``signoff/ambrel.toml`` with the bias and both stages
extracted then reads the figures below.

.. list-table::
   :header-rows: 1

   * - corner
     - CMS to OUT
     - VDD33 to OUT
     - psrr_1meg
   * - typ
     - -11.8 dB
     - -49.9 dB
     - 38.1 dB
   * - slow_cold
     - -15.3 dB
     - -50.8 dB
     - 35.5 dB
   * - fast_hot
     - -7.7 dB
     - -47.5 dB
     - 39.8 dB

The same run holds every other row. The ripple row reads 2.27 mVpp at
slow_cold against 1.46 mVpp before, and bias start-up 10.1 us at slow_cold.

4 What bounds the figure
========================

The signal side is fixed by GBW and the right-leg loop. On the supply side
gm7 and the output impedance are fixed by the same loop, which leaves the
tracking error of PB2 as the free term. That error is the disturbance current at PB2
(XN3's gm times the movement of NB, and the gate-drain overlap of XM7) over
the node's admittance to VDD33, which at 1 MHz is mostly capacitance. The
figure therefore rises about 6 dB for each doubling of the PB2 capacitor
until the NB part dominates, and the NB capacitor sets that part. With both
gate lines ideal the floor is -66.7 dB at 1 MHz, from the drain junction
and gds of XM7 and stage 1's own paths. That floor rises with frequency,
reaches about -40 dB from 30 MHz up and sets the ripple row there. In this
architecture the row is bounded by capacitor area and is within reach.

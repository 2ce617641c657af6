* ----------------------------------------------------------------------------
* ambrel_ladder.spice    feedback ladder with gain switch
* ----------------------------------------------------------------------------

.subckt ambrel_ladder CMS SUM OUT G40 G40_B VDD33 VSS

* ----------------------------------------------------------------------------
* Input resistor Rin, 90k
* ----------------------------------------------------------------------------

* 1360 ohm/sq over 0.92 um effective width gives 1478 ohm per um of length,
* and the two heads add 160 ohm per instance. Lengths below include both.
XRIN1   CMS    SUM    VSS  rhigh  w=1u  l=243.42u   $ 360k string, 1/4 of Rin
XRIN2   CMS    SUM    VSS  rhigh  w=1u  l=243.42u   $ 360k string, 1/4 of Rin
XRIN3   CMS    SUM    VSS  rhigh  w=1u  l=243.42u   $ 360k string, 1/4 of Rin
XRIN4   CMS    SUM    VSS  rhigh  w=1u  l=243.42u   $ 360k string, 1/4 of Rin

* ----------------------------------------------------------------------------
* Ladder R1, 1.012M from SUM to T
* ----------------------------------------------------------------------------

XR1A    SUM    R1_1   VSS  rhigh  w=1u  l=171.04u   $ 253k segment, 1/4 of R1
XR1B    R1_1   R1_2   VSS  rhigh  w=1u  l=171.04u   $ 253k segment, 1/4 of R1
XR1C    R1_2   R1_3   VSS  rhigh  w=1u  l=171.04u   $ 253k segment, 1/4 of R1
XR1D    R1_3   T      VSS  rhigh  w=1u  l=171.04u   $ 253k segment, 1/4 of R1

* ----------------------------------------------------------------------------
* Ladder R2, 3.036M from T to OUT
* ----------------------------------------------------------------------------

XR2A    T      R2_1   VSS  rhigh  w=1u  l=171.04u   $ 253k segment, 1/12 of R2
XR2B    R2_1   R2_2   VSS  rhigh  w=1u  l=171.04u   $ 253k segment, 1/12 of R2
XR2C    R2_2   R2_3   VSS  rhigh  w=1u  l=171.04u   $ 253k segment, 1/12 of R2
XR2D    R2_3   R2_4   VSS  rhigh  w=1u  l=171.04u   $ 253k segment, 1/12 of R2
XR2E    R2_4   R2_5   VSS  rhigh  w=1u  l=171.04u   $ 253k segment, 1/12 of R2
XR2F    R2_5   R2_6   VSS  rhigh  w=1u  l=171.04u   $ 253k segment, 1/12 of R2
XR2G    R2_6   R2_7   VSS  rhigh  w=1u  l=171.04u   $ 253k segment, 1/12 of R2
XR2H    R2_7   R2_8   VSS  rhigh  w=1u  l=171.04u   $ 253k segment, 1/12 of R2
XR2I    R2_8   R2_9   VSS  rhigh  w=1u  l=171.04u   $ 253k segment, 1/12 of R2
XR2J    R2_9   R2_10  VSS  rhigh  w=1u  l=171.04u   $ 253k segment, 1/12 of R2
XR2K    R2_10  R2_11  VSS  rhigh  w=1u  l=171.04u   $ 253k segment, 1/12 of R2
XR2L    R2_11  OUT    VSS  rhigh  w=1u  l=171.04u   $ 253k segment, 1/12 of R2

* ----------------------------------------------------------------------------
* Lead capacitor across R1
* ----------------------------------------------------------------------------

* The top plate is placed on SUM, so the bottom plate parasitic lands on T.
XCLEAD  SUM    T      cap_cmim  w=11.42u  l=11.42u  $ 197 fF, R1*C = 100k*2p

* ----------------------------------------------------------------------------
* Gain switch, closed for -10
* ----------------------------------------------------------------------------

* The PMOS sets Ron near 2 V at slow_cold, where the NMOS is nearly off.
XMSWN   T      G40_B  OUT  VSS    sg13_hv_nmos  w=3u   l=0.45u  ng=1  $ covers the low end
XMSWP   T      G40    OUT  VDD33  sg13_hv_pmos  w=10u  l=0.4u   ng=2  $ 1.1k worst Ron at slow_cold

* ----------------------------------------------------------------------------
* Wire load estimate
* ----------------------------------------------------------------------------

XCWSUM  SUM    VSS    cparasitic  c=5f
XCWT    T      VSS    cparasitic  c=5f
XCWOUT  OUT    VSS    cparasitic  c=5f

.ends ambrel_ladder

* ----------------------------------------------------------------------------
* ambrel_ladder.spice    feedback ladder with gain switch
* ----------------------------------------------------------------------------

.subckt ambrel_ladder CMS SUM OUT G40 G40_B WAKE VDD33 VSS

* ----------------------------------------------------------------------------
* Input resistor Rin, 90k
* ----------------------------------------------------------------------------

* 1360 ohm/sq over 0.92 um effective width gives 1478 ohm per um of length,
* and the two heads add 160 ohm per instance. Lengths below include both.
* Eight strings of two segments give Rin about 3900 um^2, so its mismatch
* stays near 0.09 %.
XRIN1A  CMS    RIN1   VSS  rhigh  w=1u  l=243.42u   $ 360k segment, two a string
XRIN1B  RIN1   SUM    VSS  rhigh  w=1u  l=243.42u
XRIN2A  CMS    RIN2   VSS  rhigh  w=1u  l=243.42u
XRIN2B  RIN2   SUM    VSS  rhigh  w=1u  l=243.42u
XRIN3A  CMS    RIN3   VSS  rhigh  w=1u  l=243.42u
XRIN3B  RIN3   SUM    VSS  rhigh  w=1u  l=243.42u
XRIN4A  CMS    RIN4   VSS  rhigh  w=1u  l=243.42u
XRIN4B  RIN4   SUM    VSS  rhigh  w=1u  l=243.42u
XRIN5A  CMS    RIN5   VSS  rhigh  w=1u  l=243.42u
XRIN5B  RIN5   SUM    VSS  rhigh  w=1u  l=243.42u
XRIN6A  CMS    RIN6   VSS  rhigh  w=1u  l=243.42u
XRIN6B  RIN6   SUM    VSS  rhigh  w=1u  l=243.42u
XRIN7A  CMS    RIN7   VSS  rhigh  w=1u  l=243.42u
XRIN7B  RIN7   SUM    VSS  rhigh  w=1u  l=243.42u
XRIN8A  CMS    RIN8   VSS  rhigh  w=1u  l=243.42u
XRIN8B  RIN8   SUM    VSS  rhigh  w=1u  l=243.42u

* ----------------------------------------------------------------------------
* Ladder R1, 1.010M from SUM to T
* ----------------------------------------------------------------------------

* Two parallel strings of eight segments, so that R1, which alone sets the
* gain at -10, has twice the area of one string. Segments of R1 and R2 are
* 0.23 % shorter than 253k, which centres the gain error between slow_cold
* and fast_hot with mismatch.
XR1A1   SUM    R1A_1  VSS  rhigh  w=1u  l=170.65u   $ 252.4k segment
XR1A2   R1A_1  R1A_2  VSS  rhigh  w=1u  l=170.65u
XR1A3   R1A_2  R1A_3  VSS  rhigh  w=1u  l=170.65u
XR1A4   R1A_3  R1A_4  VSS  rhigh  w=1u  l=170.65u
XR1A5   R1A_4  R1A_5  VSS  rhigh  w=1u  l=170.65u
XR1A6   R1A_5  R1A_6  VSS  rhigh  w=1u  l=170.65u
XR1A7   R1A_6  R1A_7  VSS  rhigh  w=1u  l=170.65u
XR1A8   R1A_7  T      VSS  rhigh  w=1u  l=170.65u
XR1B1   SUM    R1B_1  VSS  rhigh  w=1u  l=170.65u
XR1B2   R1B_1  R1B_2  VSS  rhigh  w=1u  l=170.65u
XR1B3   R1B_2  R1B_3  VSS  rhigh  w=1u  l=170.65u
XR1B4   R1B_3  R1B_4  VSS  rhigh  w=1u  l=170.65u
XR1B5   R1B_4  R1B_5  VSS  rhigh  w=1u  l=170.65u
XR1B6   R1B_5  R1B_6  VSS  rhigh  w=1u  l=170.65u
XR1B7   R1B_6  R1B_7  VSS  rhigh  w=1u  l=170.65u
XR1B8   R1B_7  T      VSS  rhigh  w=1u  l=170.65u

* ----------------------------------------------------------------------------
* Ladder R2, 3.029M from T to OUT
* ----------------------------------------------------------------------------

XR2A    T      R2_1   VSS  rhigh  w=1u  l=170.65u   $ 252.4k segment, 1/12 of R2
XR2B    R2_1   R2_2   VSS  rhigh  w=1u  l=170.65u
XR2C    R2_2   R2_3   VSS  rhigh  w=1u  l=170.65u
XR2D    R2_3   R2_4   VSS  rhigh  w=1u  l=170.65u
XR2E    R2_4   R2_5   VSS  rhigh  w=1u  l=170.65u
XR2F    R2_5   R2_6   VSS  rhigh  w=1u  l=170.65u
XR2G    R2_6   R2_7   VSS  rhigh  w=1u  l=170.65u
XR2H    R2_7   R2_8   VSS  rhigh  w=1u  l=170.65u
XR2I    R2_8   R2_9   VSS  rhigh  w=1u  l=170.65u
XR2J    R2_9   R2_10  VSS  rhigh  w=1u  l=170.65u
XR2K    R2_10  R2_11  VSS  rhigh  w=1u  l=170.65u
XR2L    R2_11  OUT    VSS  rhigh  w=1u  l=170.65u

* ----------------------------------------------------------------------------
* Lead capacitors
* ----------------------------------------------------------------------------

* In the right-leg loop CMS follows OUT, so SUM would see Rin and its own
* capacitance as a pole near crossover. CARM across Rin turns that pole into
* a close pole-zero pair. Top plates sit on SUM, so the bottom plates' load
* lands on CMS and T.
XCARM   SUM    CMS    cap_cmim  w=80u     l=80u     $ 9.6 pF, zero near 0.2 MHz with Rin
XCLEAD  SUM    T      cap_cmim  w=20u     l=20u     $ 0.6 pF, R1 Clead near Rin CARM / 10

* ----------------------------------------------------------------------------
* Gain switch, closed for -10 and while WAKE is high
* ----------------------------------------------------------------------------

* The PMOS sets Ron near 2 V at slow_cold, where the NMOS is nearly off.
XMSWN   T      SWN    OUT  VSS    sg13_hv_nmos  w=3u   l=0.45u  ng=1  $ covers the low end
XMSWP   T      SWP    OUT  VDD33  sg13_hv_pmos  w=10u  l=0.4u   ng=2  $ 1.1k worst Ron at slow_cold

* SWP = NOR(G40_B, WAKE), SWN its inverse
XLP1    LP     G40_B  VDD33  VDD33  sg13_hv_pmos  w=0.3u l=2u   ng=1
XLP2    SWP    WAKE   LP     VDD33  sg13_hv_pmos  w=0.3u l=2u   ng=1
XLN1    SWP    G40_B  VSS    VSS    sg13_hv_nmos  w=0.3u l=2u   ng=1
XLN2    SWP    WAKE   VSS    VSS    sg13_hv_nmos  w=0.3u l=2u   ng=1
XIP     SWN    SWP    VDD33  VDD33  sg13_hv_pmos  w=0.3u l=2u   ng=1
XIN     SWN    SWP    VSS    VSS    sg13_hv_nmos  w=0.3u l=2u   ng=1

* ----------------------------------------------------------------------------
* Wire load estimate
* ----------------------------------------------------------------------------

* SUM stays unextracted, so its load includes the route to INN, about
* 200 um of Metal2.
XCWSUM  SUM    VSS    cparasitic  c=30f
XCWT    T      VSS    cparasitic  c=5f
XCWOUT  OUT    VSS    cparasitic  c=5f

.ends ambrel_ladder

* ----------------------------------------------------------------------------
* ambrel_stage1.spice    PMOS input pair with NMOS mirror load
* ----------------------------------------------------------------------------

.subckt ambrel_stage1 VDD33 VSS INP INN PB1 D2

* tail
XM5   TAIL   PB1    VDD33  VDD33  sg13_hv_pmos w=80u  l=4u  ng=8   $ 8 x bias unit, 20 uA

* input pair
* The pair sits in its own n-well tied to TAIL, so it has no body effect and
* supply steps cannot move its thresholds through the well.
XM1   MIR    INN    TAIL   TAIL   sg13_hv_pmos w=800u l=2u  ng=16  $ wide and weakly inverted for low 1/f
XM2   D2     INP    TAIL   TAIL   sg13_hv_pmos w=800u l=2u  ng=16

* mirror
XM3   MIR    MIR    VSS    VSS    sg13_hv_nmos w=40u  l=10u ng=2   $ long L keeps its noise current low
XM4   D2     MIR    VSS    VSS    sg13_hv_nmos w=40u  l=10u ng=2   $ Vgs near 0.8 V, equal to stage 2

* wire loads
XW1   TAIL   VSS    cparasitic c=30f
XW2   MIR    VSS    cparasitic c=20f
XW3   D2     VSS    cparasitic c=20f
XW4   INN    VSS    cparasitic c=10f
XW5   INP    VSS    cparasitic c=10f

.ends ambrel_stage1

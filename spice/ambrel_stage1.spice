* ----------------------------------------------------------------------------
* ambrel_stage1.spice    PMOS input pair with NMOS mirror load
* ----------------------------------------------------------------------------

.subckt ambrel_stage1 VDD33 VSS INP INN PB1 D2

* tail
XM5   TAIL   PB1    VDD33  VDD33  sg13_hv_pmos w=60u  l=4u  ng=6   $ 6 x bias unit, 14 uA

* input pair
* The pair sits in its own n-well tied to TAIL, so it has no body effect and
* supply steps cannot move its thresholds through the well.
XM1   MIR    INN    TAIL   TAIL   sg13_hv_pmos w=800u l=4u  ng=16  $ 3200 um^2, offset and 1/f set its area
XM2   D2     INP    TAIL   TAIL   sg13_hv_pmos w=800u l=4u  ng=16

* mirror
* Its Vgs sits 0.1 V above the output device's, which costs under 0.1 mV of
* offset at a first-stage gain near 2000. Area and gm are set by the offset
* and by its pole, above 3 GBW at fast_hot.
XM3   MIR    MIR    VSS    VSS    sg13_hv_nmos w=44u  l=18u ng=2   $ gm/Id near 8, a third of the pair's
XM4   D2     MIR    VSS    VSS    sg13_hv_nmos w=44u  l=18u ng=2

.ends ambrel_stage1

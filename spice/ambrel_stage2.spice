* ----------------------------------------------------------------------------
* ambrel_stage2.spice    common-source output stage with Miller compensation
* ----------------------------------------------------------------------------

.subckt ambrel_stage2 VDD33 VSS D2 PB2 EN_B OUT

* output devices
XM6   OUT    D2     VSS    VSS    sg13_hv_nmos w=30u  l=1u  ng=2   $ 60 uA at the mirror's Vgs, no systematic offset
XM7   OUT    PB2    VDD33  VDD33  sg13_hv_pmos w=120u l=2u  ng=12  $ 12 x bias unit, 60 uA

* compensation
* Rz is near 3.5/gm6 rather than 1/gm6. Its zero then sits below p2 and buys
* about 20 degrees at fast_hot, where p2/GBW is lowest.
XRZ   D2     CZ     VSS    rhigh w=1u l=4u                        $ 6k, the bias resistor's rhigh so Rz gm6 holds
XCCA  CZ     OUT    cap_cmim w=71u l=70u                          $ two halves of 15 pF, the PCell stops at 8 pF
XCCB  CZ     OUT    cap_cmim w=71u l=70u

* disable
XCL   D2     EN_B   VSS    VSS    sg13_hv_nmos w=1u   l=0.5u

* wire loads
XW1   OUT    VSS    cparasitic c=30f
XW2   CZ     VSS    cparasitic c=20f

.ends ambrel_stage2

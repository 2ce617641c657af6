* ----------------------------------------------------------------------------
* ambrel_stage2.spice    common-source output stage with Miller compensation
* ----------------------------------------------------------------------------

.subckt ambrel_stage2 VDD33 VSS D2 PB2 EN_B OUT

* output devices
* gm6 sets the output pole into the electrode and body, about 240 pF, so it
* is kept above 2 GBW there.
XM6   OUT    D2     VSS    VSS    sg13_hv_nmos w=300u l=1u  ng=10  $ 2.6 mS at typ, moderate inversion
XM7   OUT    PB2    VDD33  VDD33  sg13_hv_pmos w=360u l=2u  ng=36  $ 36 x bias unit, 170 uA

* compensation
* Rz is sixteen 1 x 4 um units of the bias resistor's rhigh in parallel.
* Units of 2 um or less left CZ, which has no other DC path, running away
* to 1e10 V in the operating-point search at fast_hot.
XRZ00 D2     CZ     VSS    rhigh w=1u l=4u                        $ 5.8k each, 360 ohm near 1/gm6
XRZ01 D2     CZ     VSS    rhigh w=1u l=4u
XRZ02 D2     CZ     VSS    rhigh w=1u l=4u
XRZ03 D2     CZ     VSS    rhigh w=1u l=4u
XRZ04 D2     CZ     VSS    rhigh w=1u l=4u
XRZ05 D2     CZ     VSS    rhigh w=1u l=4u
XRZ06 D2     CZ     VSS    rhigh w=1u l=4u
XRZ07 D2     CZ     VSS    rhigh w=1u l=4u
XRZ08 D2     CZ     VSS    rhigh w=1u l=4u
XRZ09 D2     CZ     VSS    rhigh w=1u l=4u
XRZ10 D2     CZ     VSS    rhigh w=1u l=4u
XRZ11 D2     CZ     VSS    rhigh w=1u l=4u
XRZ12 D2     CZ     VSS    rhigh w=1u l=4u
XRZ13 D2     CZ     VSS    rhigh w=1u l=4u
XRZ14 D2     CZ     VSS    rhigh w=1u l=4u
XRZ15 D2     CZ     VSS    rhigh w=1u l=4u
XCCA  CZ     OUT    cap_cmim w=75u l=75u                          $ four units of 8.6 pF, 34 pF
XCCB  CZ     OUT    cap_cmim w=75u l=75u
XCCC  CZ     OUT    cap_cmim w=75u l=75u
XCCD  CZ     OUT    cap_cmim w=75u l=75u

* disable
XCL   D2     EN_B   VSS    VSS    sg13_hv_nmos w=1u   l=0.5u

* wire loads
XW1   OUT    VSS    cparasitic c=30f
XW2   CZ     VSS    cparasitic c=20f

.ends ambrel_stage2

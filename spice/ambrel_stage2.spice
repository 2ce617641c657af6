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
* Rz sits on the OUT side of Cc, so that CZ, which has no other DC path,
* hangs from the driven output rather than from D2. On the D2 side, or with
* rhigh units of 2 um or less, the operating-point search sent CZ to 1e10 V.
* Rz is sixteen 1 x 4 um units of the bias resistor's rhigh in parallel.
XRZ00 CZ     OUT    VSS    rhigh w=1u l=4u                        $ 5.8k each, 360 ohm near 1/gm6
XRZ01 CZ     OUT    VSS    rhigh w=1u l=4u
XRZ02 CZ     OUT    VSS    rhigh w=1u l=4u
XRZ03 CZ     OUT    VSS    rhigh w=1u l=4u
XRZ04 CZ     OUT    VSS    rhigh w=1u l=4u
XRZ05 CZ     OUT    VSS    rhigh w=1u l=4u
XRZ06 CZ     OUT    VSS    rhigh w=1u l=4u
XRZ07 CZ     OUT    VSS    rhigh w=1u l=4u
XRZ08 CZ     OUT    VSS    rhigh w=1u l=4u
XRZ09 CZ     OUT    VSS    rhigh w=1u l=4u
XRZ10 CZ     OUT    VSS    rhigh w=1u l=4u
XRZ11 CZ     OUT    VSS    rhigh w=1u l=4u
XRZ12 CZ     OUT    VSS    rhigh w=1u l=4u
XRZ13 CZ     OUT    VSS    rhigh w=1u l=4u
XRZ14 CZ     OUT    VSS    rhigh w=1u l=4u
XRZ15 CZ     OUT    VSS    rhigh w=1u l=4u
XCCA  D2     CZ     cap_cmim w=75u l=75u                          $ six units of 8.6 pF, 51 pF
XCCB  D2     CZ     cap_cmim w=75u l=75u
XCCC  D2     CZ     cap_cmim w=75u l=75u
XCCD  D2     CZ     cap_cmim w=75u l=75u
XCCE  D2     CZ     cap_cmim w=75u l=75u
XCCF  D2     CZ     cap_cmim w=75u l=75u

* disable
XCL   D2     EN_B   VSS    VSS    sg13_hv_nmos w=1u   l=0.5u

.ends ambrel_stage2

* ----------------------------------------------------------------------------
* ambrel_loff.spice    lead-off flag with RC deglitch
* ----------------------------------------------------------------------------

.subckt ambrel_loff VDD33 VDD12 VSS LIM WAKE EN_B LOFF

* enable gate
* OFF_B gates both the timer drive and the output. The deglitch then starts
* afresh once WAKE falls, and LOFF drops within a few ns of WAKE or EN_B.
XOFFP1  OFF_MID   EN_B      VDD33   VDD33  sg13_hv_pmos w=0.3u l=0.4u   $ minimum, every gate of the cell
XOFFP2  OFF_B     WAKE      OFF_MID VDD33  sg13_hv_pmos w=0.3u l=0.4u
XOFFN1  OFF_B     EN_B      VSS     VSS    sg13_hv_nmos w=0.3u l=0.45u
XOFFN2  OFF_B     WAKE      VSS     VSS    sg13_hv_nmos w=0.3u l=0.45u

* timer drive
XDRP1   DRIVE_B   LIM       VDD33   VDD33  sg13_hv_pmos w=0.3u l=0.4u   $ one gate on LIM, whose driver is weak
XDRP2   DRIVE_B   OFF_B     VDD33   VDD33  sg13_hv_pmos w=0.3u l=0.4u
XDRN1   DRIVE_B   LIM       DRIVE_MID VSS  sg13_hv_nmos w=0.3u l=0.45u
XDRN2   DRIVE_MID OFF_B     VSS     VSS    sg13_hv_nmos w=0.3u l=0.45u

* deglitch RC
* LIM's fall passes the RC too, so LOFF falls about one deglitch time after
* LIM. A drop of LIM shorter than that, with the electrode off, leaves LOFF
* high, and the hysteresis keeps a train of short LIM pulses from raising it.
* XCT returns to VDD33, so TIMER rises with the supply and the flag powers
* up in its idle state.
XRT1    DRIVE_B   T1        VSS     rhigh w=1u   l=400u                $ ten segments, 6.1 Mohm in all
XRT2    T1        T2        VSS     rhigh w=1u   l=400u
XRT3    T2        T3        VSS     rhigh w=1u   l=400u
XRT4    T3        T4        VSS     rhigh w=1u   l=400u
XRT5    T4        T5        VSS     rhigh w=1u   l=400u
XRT6    T5        T6        VSS     rhigh w=1u   l=400u
XRT7    T6        T7        VSS     rhigh w=1u   l=400u
XRT8    T7        T8        VSS     rhigh w=1u   l=400u
XRT9    T8        T9        VSS     rhigh w=1u   l=400u
XRT10   T9        TIMER     VSS     rhigh w=1u   l=400u
XCT     TIMER     VDD33     cap_cmim w=32u l=32u                        $ 1.54 pF, deglitch near 16 us at typ

* Schmitt trigger
* Thresholds sit near 23 % and 78 % of VDD33 at every corner. The long
* input devices cut the crossbar current to a few uA while TIMER passes
* through the band.
XSP1    SCHMITT_P TIMER     VDD33   VDD33  sg13_hv_pmos w=0.3u l=16u    $ sets the low threshold against XSP3
XSP2    FLAG      TIMER     SCHMITT_P VDD33 sg13_hv_pmos w=0.3u l=0.4u
XSP3    SCHMITT_P FLAG      VSS     VDD33  sg13_hv_pmos w=0.3u l=1.2u   $ feedback, with XSP1 sets the band
XSN1    SCHMITT_N TIMER     VSS     VSS    sg13_hv_nmos w=0.3u l=16u    $ sets the high threshold against XSN3
XSN2    FLAG      TIMER     SCHMITT_N VSS  sg13_hv_nmos w=0.3u l=0.45u
XSN3    SCHMITT_N FLAG      VDD33   VSS    sg13_hv_nmos w=0.3u l=1.2u   $ feedback, with XSN1 sets the band

* output gate
XGP1    GATE_B    FLAG      VDD33   VDD33  sg13_hv_pmos w=0.3u l=0.4u
XGP2    GATE_B    OFF_B     VDD33   VDD33  sg13_hv_pmos w=0.3u l=0.4u
XGN1    GATE_B    FLAG      GATE_MID VSS   sg13_hv_nmos w=0.3u l=0.45u
XGN2    GATE_MID  OFF_B     VSS     VSS    sg13_hv_nmos w=0.3u l=0.45u

* output stage on VDD12
* XSW sits on the supply side of XUP, so the pull-up needs VDD33 above both
* thresholds, near 1.5 V, before it can conduct. By then OFF_B holds GATE_B
* at VDD33.
XSW     UP        VDD33     VDD12   VSS    sg13_hv_nmos w=1u   l=0.45u  $ passes all of VDD12 with VDD33 at 3 V
XUP     LOFF      GATE_B    UP      VDD12  sg13_hv_pmos w=1u   l=0.4u   $ 1.08 V of drive at slow_cold
XDN     LOFF      GATE_B    VSS     VSS    sg13_hv_nmos w=0.3u l=0.45u  $ 3.3 V of drive

* VDD33-absent hold
* With VDD33 at 0, XABP lifts ABSENT to VDD12 and XHOLD keeps LOFF low.
* XHOLD then carries only the leakage of XSW, and once VDD33 is up no
* device of the hold conducts.
XABP    ABSENT    VDD33     VDD12   VDD12  sg13_hv_pmos w=0.3u l=0.4u
XABN    ABSENT    VDD33     VSS     VSS    sg13_hv_nmos w=0.3u l=0.45u
XHOLD   LOFF      ABSENT    VSS     VSS    sg13_hv_nmos w=0.3u l=0.45u

* wire loads
XW1     OFF_B     VSS       cparasitic c=3f
XW2     DRIVE_B   VSS       cparasitic c=2f
XW3     TIMER     VSS       cparasitic c=2f
XW4     FLAG      VSS       cparasitic c=2f
XW5     GATE_B    VSS       cparasitic c=2f
XW6     UP        VSS       cparasitic c=1f
XW7     LOFF      VSS       cparasitic c=3f
XW8     ABSENT    VSS       cparasitic c=1f
XW9     SCHMITT_P VSS       cparasitic c=1f
XW10    SCHMITT_N VSS       cparasitic c=1f
XW11    OFF_MID   VSS       cparasitic c=1f
XW12    DRIVE_MID VSS       cparasitic c=1f
XW13    GATE_MID  VSS       cparasitic c=1f
XW14    T1        VSS       cparasitic c=1f
XW15    T2        VSS       cparasitic c=1f
XW16    T3        VSS       cparasitic c=1f
XW17    T4        VSS       cparasitic c=1f
XW18    T5        VSS       cparasitic c=1f
XW19    T6        VSS       cparasitic c=1f
XW20    T7        VSS       cparasitic c=1f
XW21    T8        VSS       cparasitic c=1f
XW22    T9        VSS       cparasitic c=1f

.ends ambrel_loff

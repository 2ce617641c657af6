* ----------------------------------------------------------------------------
* ambrel_limit.spice    output current limit with its own reference
* ----------------------------------------------------------------------------

.subckt ambrel_limit VDD33 VSS EN_B D2 PB2 OUT LIM

* enable
XENP  EN     EN_B   VDD33  VDD33  sg13_hv_pmos w=0.3u l=0.5u
XENN  EN     EN_B   VSS    VSS    sg13_hv_nmos w=0.3u l=0.5u

* ----------------------------------------------------------------------------
* reference, a threshold over rhigh
* ----------------------------------------------------------------------------
* XRA carries Vgs(XRB) / R, and the mirror feeds XRB the same current.
XRP1  PL     PL     VDD33  VDD33  sg13_hv_pmos w=4u   l=4u
XRP2  RY     PL     VDD33  VDD33  sg13_hv_pmos w=4u   l=4u
XRA   PL     RY     RX     VSS    sg13_hv_nmos w=4u   l=2u
XRB   RY     RX     VSS    VSS    sg13_hv_nmos w=20u  l=4u
XRR   RX     VSS    VSS    rhigh w=1u l=204u
XCRY  RY     VSS    cap_cmim w=50u l=50u                      $ 3.8 pF, RY dominant in the XRA-XRB loop

* start-up and disable
XSUP  RS     EN_B   VDD33  VDD33  sg13_hv_pmos w=0.3u l=50u
XSUS  RS     RX     VSS    VSS    sg13_hv_nmos w=10u  l=1u
XSUO  RS     EN_B   VSS    VSS    sg13_hv_nmos w=1u   l=0.5u
XSU   PL     RS     VSS    VSS    sg13_hv_nmos w=0.3u l=4u      $ weak, cannot hold PL against the core
XOFF1 RY     EN_B   VSS    VSS    sg13_hv_nmos w=1u   l=0.5u
XOFF2 PL     EN     VDD33  VDD33  sg13_hv_pmos w=1u   l=0.5u

* ----------------------------------------------------------------------------
* window on D2, M6 replica against M7 replica
* ----------------------------------------------------------------------------
* Both comparator nodes rise into their mode, so a DC search that starts
* from low nodes finds both modes off.

* sourcing, WA rises while I6 < I7 / 2 and, once the mode has held for its
* minimum time, falls again once I6 > I7 / 8. While holding, I7 is I_LIM
* and a fault leaves I6 near zero; a load alone leaves I6 = I_LIM - I_load,
* above I_LIM / 8 for the 14 uA that the specification's load sinks at
* 3.6 V even with the replicas' drains far from M6's.
XWAP  WA     PB2    VDD33  VDD33  sg13_hv_pmos w=3.6u l=2u      $ 1/100 of M7
XWAN  WA     D2     VSS    VSS    sg13_hv_nmos w=6u   l=1u      $ 2/100 of M6
XWAH  WA     D2     WH     VSS    sg13_hv_nmos w=18u  l=1u      $ 6/100 more while sourcing
XWHS  WH     SRC    VSS    VSS    sg13_hv_nmos w=4u   l=0.5u
XWAE  WA     EN_B   VSS    VSS    sg13_hv_nmos w=1u   l=0.5u
XCWA  WA     VSS    cap_cmim w=8u l=8u                        $ 0.1 pF swamps gate coupling

* sinking, WB rises while I6 > 2 I7 + 25 I_REF (near 2 I_LIM). The mode
* then holds while the clamp on D2 conducts, that is while the loop asks M6
* for more than I_LIM, and lets go once the clamp is idle. With M7 off, WB
* alone would hold the mode wherever a load sinks more than the offset, and
* the replica's drain near 2.5 V reads such a load 1.8 times high at OUT =
* 0.4 V, so the offset sits well above the 12.5 uA of the specification's
* load.
XW6   G6     D2     VSS    VSS    sg13_hv_nmos w=3u   l=1u      $ 1/100 of M6
XW6D  G6     G6     VDD33  VDD33  sg13_hv_pmos w=2u   l=4u
XW6B  WB     G6     VDD33  VDD33  sg13_hv_pmos w=2u   l=4u
XW7   G7     PB2    VDD33  VDD33  sg13_hv_pmos w=3.6u l=2u      $ 1/100 of M7
XW7D  G7     G7     VSS    VSS    sg13_hv_nmos w=5u   l=4u
XW7B  WB     G7     VSS    VSS    sg13_hv_nmos w=10u  l=4u      $ 2 I7
XWOS  WB     RX     VSS    VSS    sg13_hv_nmos w=5u   l=4u      $ I_REF / 4, 25 I_REF at M6
XWBE  WB     EN_B   VSS    VSS    sg13_hv_nmos w=1u   l=0.5u
XCWB  WB     VSS    cap_cmim w=8u l=8u

* modes
XSRP1 SRP    WA     VDD33  VDD33  sg13_hv_pmos w=0.3u l=2u      $ SRC_B = NOT(EN AND (WA OR (SRC AND SDB)))
XSRP3 SRC_B  SRC    SRP    VDD33  sg13_hv_pmos w=0.3u l=2u
XSRP4 SRC_B  SDB    SRP    VDD33  sg13_hv_pmos w=0.3u l=2u
XSRP2 SRC_B  EN     VDD33  VDD33  sg13_hv_pmos w=0.3u l=2u
XSRN1 SRC_B  WA     SRN    VSS    sg13_hv_nmos w=0.3u l=2u      $ long L for the slow WA
XSRN3 SRC_B  SRC    SRM    VSS    sg13_hv_nmos w=0.3u l=2u
XSRN4 SRM    SDB    SRN    VSS    sg13_hv_nmos w=0.3u l=2u
XSRN2 SRN    EN     VSS    VSS    sg13_hv_nmos w=0.3u l=2u
XSRIP SRC    SRC_B  VDD33  VDD33  sg13_hv_pmos w=0.3u l=1u
XSRIN SRC    SRC_B  VSS    VSS    sg13_hv_nmos w=0.3u l=1u
XSKP1 SKP    WB     VDD33  VDD33  sg13_hv_pmos w=0.3u l=2u      $ SNK_B = NOT(EN AND (WB OR CL))
XSKP3 SNK_B  CL     SKP    VDD33  sg13_hv_pmos w=0.3u l=2u
XSKP2 SNK_B  EN     VDD33  VDD33  sg13_hv_pmos w=0.3u l=2u
XSKN1 SNK_B  WB     SKN    VSS    sg13_hv_nmos w=0.3u l=2u
XSKN3 SNK_B  CL     SKN    VSS    sg13_hv_nmos w=0.3u l=2u
XSKN2 SKN    EN     VSS    VSS    sg13_hv_nmos w=0.3u l=2u
XSKIP SNK    SNK_B  VDD33  VDD33  sg13_hv_pmos w=0.3u l=1u
XSKIN SNK    SNK_B  VSS    VSS    sg13_hv_nmos w=0.3u l=1u
XLP1  LIM    SRC_B  VDD33  VDD33  sg13_hv_pmos w=0.3u l=1u      $ NAND, LIM is either mode
XLP2  LIM    SNK_B  VDD33  VDD33  sg13_hv_pmos w=0.3u l=1u
XLN1  LIM    SRC_B  LN     VSS    sg13_hv_nmos w=0.3u l=1u
XLN2  LN     SNK_B  VSS    VSS    sg13_hv_nmos w=0.3u l=1u

* minimum hold of the sourcing mode: SD charges on I_REF / 8 while sourcing
* and clears at once otherwise, so SDB holds the mode for about 12 us after
* it engages. A soft sourcing fault engages the mode while the amplifier
* is still linear, and the hold lets the lift lower I7 and the loop drive
* D2 down before the release threshold applies.
XSDP  SDS    PL     VDD33  VDD33  sg13_hv_pmos w=0.5u l=4u      $ I_REF / 8
XSDS  SD     SRC_B  SDS    VDD33  sg13_hv_pmos w=0.5u l=0.5u
XSDN  SD     SRC_B  VSS    VSS    sg13_hv_nmos w=1u   l=0.5u
XCSD  SD     VSS    cap_cmim w=32u l=32u                      $ 1.5 pF
* SDB is a Schmitt trigger of SD. A plain inverter let SD, SDB and SRC_B
* rest half-way, with XSDN half on, a DC state that held the mode.
XTP1  TSP    SD     VDD33  VDD33  sg13_hv_pmos w=0.3u l=4u
XTP2  SDB    SD     TSP    VDD33  sg13_hv_pmos w=0.3u l=0.5u
XTP3  TSP    SDB    VSS    VDD33  sg13_hv_pmos w=0.3u l=1.2u    $ feedback sets the band with XTP1
XTN1  TSN    SD     VSS    VSS    sg13_hv_nmos w=0.3u l=4u
XTN2  SDB    SD     TSN    VSS    sg13_hv_nmos w=0.3u l=0.5u
XTN3  TSN    SDB    VDD33  VSS    sg13_hv_nmos w=0.3u l=1.2u    $ feedback sets the band with XTN1

* ----------------------------------------------------------------------------
* sourcing, PB2 lifted until an M7 finger carries I_LIM / 36
* ----------------------------------------------------------------------------
XH7   H7     PB2    VDD33  VDD33  sg13_hv_pmos w=10u  l=2u      $ one finger of M7
XH7S  K7     SRC_B  H7     VDD33  sg13_hv_pmos w=2u   l=0.5u
XH7D  K7     K7     VSS    VSS    sg13_hv_nmos w=4u   l=4u
XK7O  K7     SRC_B  VSS    VSS    sg13_hv_nmos w=1u   l=0.5u
XH7M  LX     K7     VSS    VSS    sg13_hv_nmos w=4u   l=4u
XH7R  LX     PL     VDD33  VDD33  sg13_hv_pmos w=1.6u l=4u      $ I_LIM / 36
XLIFT PB2    LX     VDD33  VDD33  sg13_hv_pmos w=4u   l=1u
XLXO  LX     SRC    VDD33  VDD33  sg13_hv_pmos w=1u   l=0.5u
XCX   LX     LXZ    cap_cmim w=35u l=35u
XRZX  LXZ    VDD33  VSS    rhigh w=1u l=68u                  $ 100k, zero near 0.9 MHz

* ----------------------------------------------------------------------------
* sinking, D2 clamped where an M6 finger carries I_LIM / 13
* ----------------------------------------------------------------------------
* The finger's drain hangs one PMOS Vgs below OUT, so its DIBL follows M6's
* in every fault instead of matching it at one drain voltage.
XSS   OS     SNK_B  OUT    VDD33  sg13_hv_pmos w=4u   l=0.5u
XOSO  OS     SNK_B  VSS    VSS    sg13_hv_nmos w=1u   l=0.5u
XH6D  H6     H6     OS     OS     sg13_hv_pmos w=10u  l=2u
XH6M  Y6     H6     OS     OS     sg13_hv_pmos w=10u  l=2u
XH6   H6     D2     VSS    VSS    sg13_hv_nmos w=30u  l=1u      $ one finger of M6
XH6R  Y6     RX     VSS    VSS    sg13_hv_nmos w=22u  l=4u      $ I_LIM / 13
XCLMP D2     Y6     VSS    VSS    sg13_hv_nmos w=10u  l=1u
XY6O  Y6     SNK_B  VSS    VSS    sg13_hv_nmos w=1u   l=0.5u
XCY   Y6     Y6Z    cap_cmim w=35u l=35u
XRZY  Y6Z    VSS    VSS    rhigh w=1u l=34u                  $ 50k, zero near 1.8 MHz
XPB2O PB2    SNK_B  VDD33  VDD33  sg13_hv_pmos w=4u   l=0.5u      $ M7 off while sinking

* clamp detector: CL rises while the clamp carries more than I_REF / 8, and
* falls about 12 us after the clamp goes idle. On engaging, the clamp pulls
* D2 well below its held level before Y6 falls back, and stage 1 needs a
* few us to bring D2 back up (about 7 us at slow_cold, worked by hand); the
* delay, about twice that, keeps the mode through the dip.
XCLD  CLB    Y6     VSS    VSS    sg13_hv_nmos w=10u  l=1u      $ copy of XCLMP
XCLP  CLB    PL     VDD33  VDD33  sg13_hv_pmos w=0.5u l=4u      $ I_REF / 8
XCCL  CLB    VSS    cap_cmim w=36u l=36u                      $ 2 pF on I_REF / 8
XCLE  CLB    EN     VDD33  VDD33  sg13_hv_pmos w=0.3u l=0.5u      $ idle high while disabled
XCLIP CL     CLB    VDD33  VDD33  sg13_hv_pmos w=0.3u l=1u
XCLIN CL     CLB    VSS    VSS    sg13_hv_nmos w=0.3u l=1u

* ----------------------------------------------------------------------------
* initial guesses for the DC search
* ----------------------------------------------------------------------------
* Both modes are off at every operating point that a bench starts from.
* These guesses serve a Newton search; sign-off's operating points come
* from a transient from zero instead, and were run with them in place.
.nodeset v(LX)={vdd} v(SRC)=0 v(SRC_B)={vdd} v(SNK)=0 v(SNK_B)={vdd}
.nodeset v(SD)=0 v(SDB)={vdd} v(WA)=0 v(WB)=0 v(Y6)=0 v(CL)=0 v(CLB)={vdd} v(LIM)=0
.nodeset v(RX)=0.64 v(RY)=1.5 v(PL)={vdd-1} v(RS)=0

* wire loads
XC1   EN     VSS    cparasitic c=3f
XC2   PL     VSS    cparasitic c=3f
XC3   RY     VSS    cparasitic c=1f
XC4   RX     VSS    cparasitic c=3f
XC5   RS     VSS    cparasitic c=1f
XC6   G6     VSS    cparasitic c=2f
XC7   G7     VSS    cparasitic c=2f
XC8   WA     VSS    cparasitic c=2f
XC9   WB     VSS    cparasitic c=2f
XC10  WH     VSS    cparasitic c=1f
XC11  SRC    VSS    cparasitic c=3f
XC12  SRC_B  VSS    cparasitic c=3f
XC13  SNK    VSS    cparasitic c=3f
XC14  SNK_B  VSS    cparasitic c=3f
XC15  H7     VSS    cparasitic c=1f
XC16  K7     VSS    cparasitic c=1f
XC17  LX     VSS    cparasitic c=2f
XC18  OS     VSS    cparasitic c=2f
XC19  H6     VSS    cparasitic c=2f
XC20  Y6     VSS    cparasitic c=2f
XC21  LIM    VSS    cparasitic c=5f
XC22  D2     VSS    cparasitic c=5f
XC23  PB2    VSS    cparasitic c=5f
XC24  OUT    VSS    cparasitic c=5f
XC25  CLB    VSS    cparasitic c=1f
XC26  CL     VSS    cparasitic c=2f
XC27  SKP    VSS    cparasitic c=1f
XC28  SRP    VSS    cparasitic c=1f
XC29  SRM    VSS    cparasitic c=1f
XC30  SDB    VSS    cparasitic c=2f
XC31  SDS    VSS    cparasitic c=1f
XC32  SRN    VSS    cparasitic c=1f
XC33  SKN    VSS    cparasitic c=1f
XC34  LN     VSS    cparasitic c=1f
XC35  LXZ    VSS    cparasitic c=1f
XC36  Y6Z    VSS    cparasitic c=1f
XC37  TSP    VSS    cparasitic c=1f
XC38  TSN    VSS    cparasitic c=1f

.ends ambrel_limit

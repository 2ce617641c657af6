* ----------------------------------------------------------------------------
* ambrel_bias.spice    constant-gm bias with start-up and enable
* ----------------------------------------------------------------------------

.subckt ambrel_bias VDD33 VSS EN EN_B PB1 PB2 NB WAKE

* core
* Both NMOS run near weak inversion, so Iref = n UT ln(4) / R and every
* weakly inverted device fed from it has gm = I / (n UT), which follows 1/R.
XN1   NB     NB     VSS    VSS    sg13_hv_nmos w=40u  l=2u  ng=2   $ unit, gm/Id near 21 at 2.5 uA
XN2A  PB1    NB     SRC    VSS    sg13_hv_nmos w=40u  l=2u  ng=2   $ K = 4, four units for a centroid
XN2B  PB1    NB     SRC    VSS    sg13_hv_nmos w=40u  l=2u  ng=2
XN2C  PB1    NB     SRC    VSS    sg13_hv_nmos w=40u  l=2u  ng=2
XN2D  PB1    NB     SRC    VSS    sg13_hv_nmos w=40u  l=2u  ng=2
XRB   SRC    VSS    VSS    rhigh w=1u l=13.5u                     $ 20k, 50 mV across it sets about 2.4 uA
XP1   PB1    PB1    VDD33  VDD33  sg13_hv_pmos w=10u  l=4u         $ reference for the stage 1 tail
XP2   NB     PB1    VDD33  VDD33  sg13_hv_pmos w=10u  l=4u         $ returns Iref to XN1

* stage 2 reference
XN3A  PB2    NB     VSS    VSS    sg13_hv_nmos w=40u  l=2u  ng=2   $ two units, 5 uA
XN3B  PB2    NB     VSS    VSS    sg13_hv_nmos w=40u  l=2u  ng=2
XP3   PB2    PB2    VDD33  VDD33  sg13_hv_pmos w=10u  l=2u         $ unit of the stage 2 load, 1/12

* gate lines ride VDD33
* XCB2B has its bottom plate on VDD33, so that the plate's load to the
* substrate stays off PB2.
XCB1  VDD33  PB1    cap_cmim w=40u l=40u                          $ 2.4 pF, PB1 follows supply steps
XCB2  VDD33  PB2    cap_cmim w=50u l=50u                          $ 3.8 pF, load current must not move at 20 MHz
XCB2B PB2    VDD33  cap_cmim w=120u l=125u                        $ 23 pF more, XM7's gate follows VDD33 at 1 MHz

* NB held to VSS, top plate on VSS so the bottom plate's own load lands on NB
XCNB  VSS    NB     cap_cmim w=50u l=100u                         $ 7.7 pF, against PB1 and PB2 through Cgd

* start-up
* XSU pulls PB1 down until Iref flows, then XSENSE takes X low. The pull-up
* is gated by EN_B, so the start-up cannot fire while disabled.
XPU   X      EN_B   VDD33  VDD33  sg13_hv_pmos w=0.3u l=50u        $ weak, under 1 uA while enabled
XSENSE X     NB     VSS    VSS    sg13_hv_nmos w=40u  l=2u  ng=2   $ sinks a unit Iref, wins over XPU
XXOFF X      EN_B   VSS    VSS    sg13_hv_nmos w=1u   l=0.5u
XSU   PB1    X      VSS    VSS    sg13_hv_nmos w=1u   l=2u         $ strong enough against XCB1 during the ramp

* wake-up hold
* WAKE rises with EN and falls once the timer node TD, charged through RT
* from the moment X shows that Iref flows, passes the NOR's threshold. RT
* and CT are rhigh and cap_cmim, so the hold tracks the amplifier's settling
* time constant over corners.
XPT   TOP    EN_B   VDD33  VDD33  sg13_hv_pmos w=1u   l=0.5u       $ no timer current while disabled
XRT0  TOP    T1     VSS    rhigh w=0.5u l=135u                    $ ten segments, 4 Mohm in all
XRT1  T1     T2     VSS    rhigh w=0.5u l=135u
XRT2  T2     T3     VSS    rhigh w=0.5u l=135u
XRT3  T3     T4     VSS    rhigh w=0.5u l=135u
XRT4  T4     T5     VSS    rhigh w=0.5u l=135u
XRT5  T5     T6     VSS    rhigh w=0.5u l=135u
XRT6  T6     T7     VSS    rhigh w=0.5u l=135u
XRT7  T7     T8     VSS    rhigh w=0.5u l=135u
XRT8  T8     T9     VSS    rhigh w=0.5u l=135u
XRT9  T9     TD     VSS    rhigh w=0.5u l=135u
XCT   TD     VSS    cap_cmim w=73u l=73u                          $ 8 pF, RC near 32 us at typ
XTD1  TD     X      VSS    VSS    sg13_hv_nmos w=1u   l=0.5u       $ holds TD at 0 until Iref flows
XTD2  TD     EN_B   VSS    VSS    sg13_hv_nmos w=1u   l=0.5u
XWP1  WP     TD     VDD33  VDD33  sg13_hv_pmos w=0.3u l=2u         $ NOR of TD and EN_B, long L for the slow ramp
XWP2  WAKE   EN_B   WP     VDD33  sg13_hv_pmos w=0.3u l=2u
XWN1  WAKE   TD     VSS    VSS    sg13_hv_nmos w=0.3u l=2u
XWN2  WAKE   EN_B   VSS    VSS    sg13_hv_nmos w=0.3u l=2u

* enable
XOFF1 PB1    EN     VDD33  VDD33  sg13_hv_pmos w=2u   l=0.5u
XOFF2 PB2    EN     VDD33  VDD33  sg13_hv_pmos w=2u   l=0.5u
XOFF3 NB     EN_B   VSS    VSS    sg13_hv_nmos w=2u   l=0.5u

.ends ambrel_bias

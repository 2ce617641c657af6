* ----------------------------------------------------------------------------
* ambrel_ls.spice    VDD12 to VDD33 level shifter with core-off clamp
* ----------------------------------------------------------------------------

.subckt ambrel_ls VDD12 VDD33 VSS IN OUT OUT_B

* input inverter
XINP    IN_B   IN     VDD12  VDD12  sg13_hv_pmos w=0.6u l=0.4u  ng=1   $ minimum L, wider for the weaker PMOS
XINN    IN_B   IN     VSS    VSS    sg13_hv_nmos w=0.3u l=0.45u ng=1   $ minimum, drives one gate

* pull-downs
XPDN    OUT_B  IN     VSS    VSS    sg13_hv_nmos w=2u   l=0.45u ng=1   $ beats XLB with 1.08 V gate drive at ss, 3.6 V
XPDP    OUT    IN_B   VSS    VSS    sg13_hv_nmos w=2u   l=0.45u ng=1   $ matches XPDN

* cross-coupled load
* XLA is a quarter of XLB, so the latch comes up with OUT low when VDD33
* ramps while nothing drives the pull-downs.
XLA     OUT    OUT_B  VDD33  VDD33  sg13_hv_pmos w=0.3u l=4u    ng=1   $ weak side, sets the power-up state
XLB     OUT_B  OUT    VDD33  VDD33  sg13_hv_pmos w=0.3u l=1u    ng=1   $ weak, still lifts 0.2 pF in 25 ns

* keeper
* The PMOS gates that OUT drives couple it up with VDD33. Cold, the detector
* is not up before VDD33 passes 2 V, so this keeper holds OUT low as soon as
* OUT_B passes an NMOS threshold.
XKEEP   OUT    OUT_B  VSS    VSS    sg13_hv_nmos w=0.3u l=2u    ng=1   $ weak, gives way once XPDN pulls OUT_B down

* core-off detector
* While VDD12 is up, XSENSE holds P at VSS and the stack feeds it 1.7 nA at
* fast_hot. With VDD12 at 0, XGATE conducts and the stack lifts P above 1.4 V
* by the end of a 10 us VDD33 ramp, even at slow_cold, so XCLAMP holds OUT low.
XSENSE  P      VDD12  VSS    VSS    sg13_hv_nmos w=0.3u l=0.45u ng=1   $ minimum, sinks only the stack current
XD1     S1     S1     VDD33  VDD33  sg13_hv_pmos w=0.3u l=10u   ng=1   $ long L sets the nA level
XD2     S2     S2     S1     VDD33  sg13_hv_pmos w=0.3u l=10u   ng=1   $ two diodes only, a third starves P cold
XGATE   P      VDD12  S2     VDD33  sg13_hv_pmos w=0.3u l=10u   ng=1   $ long L cuts the fast_hot current 4x
XCLAMP  OUT    P      VSS    VSS    sg13_hv_nmos w=1u   l=0.45u ng=1   $ beats XLA with P at 0.8 V, ss

* wire loads
XW1     IN_B   VSS    cparasitic c=2f
XW2     OUT    VSS    cparasitic c=5f
XW3     OUT_B  VSS    cparasitic c=5f
XW4     P      VSS    cparasitic c=2f
XW5     S1     VSS    cparasitic c=1f
XW6     S2     VSS    cparasitic c=1f

.ends ambrel_ls

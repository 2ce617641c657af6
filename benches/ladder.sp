* Ambrel ladder bench
* ----------------------------------------------------------------------------
* ladder.sp       Rin, R1 and R2 and the gain they set, both gains
* ----------------------------------------------------------------------------

.include ../spice/ambrel_ladder.spice
.param vdd=3.3 vdd12=1.2 gsel=1

* SUM is held at mid-rail as the amplifier would hold it, CMS sits 0.1 V
* above and OUT 1 V below, so every resistor carries its working current.
vsupply  vdd33   0        {vdd}
vg40     g40     0        {gsel*vdd}
vg40b    g40_b   0        {(1-gsel)*vdd}
vwake    wake    0        0
vsum     sum     0        {vdd/2}
vcms     cms     0        {vdd/2+0.1}
vout     out     0        {vdd/2-1}
xladder  cms sum out g40 g40_b wake vdd33 0  ambrel_ladder

* The ladder alone has no latch, so Newton's search converges here. The
* configuration's operating point, the last step of a start-up transient,
* would carry the trapezoidal ringing of the arm capacitor, which sits
* between two ideal sources, into the currents that this bench reads
* (slow_cold read Rin as 3.7 kOhm), so this bench searches first.
.control
optran 1 1 1 100n 300u 0
op
let rin = 0.1 / -i(vcms)
let r1 = (v(sum) - v(xladder.t)) / i(vout)
let r2 = (v(xladder.t) - v(out)) / i(vout)
let rin_kohm = rin / 1e3
let r1_mohm = r1 / 1e6
let r2_mohm = r2 / 1e6
let ratio_g40 = (r1 + r2) / (10e3 + rin)
print rin_kohm r1_mohm r2_mohm ratio_g40
set ratio_g40 = "$&ratio_g40"
set rin_ohm = "$&rin"

* arm capacitor: the current that CMS drives into SUM, less Rin's part
alter vcms ac = 1
ac lin 1 100k 100k
let arm_admittance = i(vsum) - 1 / $rin_ohm
let carm_pf = imag(arm_admittance) / (2 * pi * 100e3) * 1e12
print carm_pf

* gain -10, switch closed across R2
alterparam gsel=0
reset
optran 1 1 1 100n 300u 0
op
let ratio_g10 = (v(sum) - v(out)) / i(vout) / (10e3 + 0.1 / -i(vcms))
print ratio_g10
.endc
.end

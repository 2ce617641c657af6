* Ambrel bias start bench
* ----------------------------------------------------------------------------
* bias_start.sp   bias generator under its stages, VDD33 ramp
* ----------------------------------------------------------------------------

.include ../spice/ambrel_bias.spice
.include ../spice/ambrel_stage1.spice
.include ../spice/ambrel_stage2.spice
.include ../spice/ambrel_ls.spice
.param vdd=3.3 vdd12=1.2

vsupply  vdd33   0        pwl(0 0 10u {vdd})
vcore    vdd12   0        {vdd12}
ven      en_in   0        {vdd12}
rensrc   en_in   en       1k
cenpin   en      0        20f
xshift   vdd12 vdd33 0 en on on_b  ambrel_ls

* Stages as a follower, so each bias line drives its real load. The opamp's
* instances are repeated, so that PB1 is a bench net: a unit of the bias
* mirror on it reads Iref without a probe inside the drawn cell.
rreftop  vdd33   ref      20k
rrefbot  ref     0        20k
xbias    vdd33 0 on on_b pb1 pb2 nb wake  ambrel_bias
xstage1  vdd33 0 ref out pb1 d2           ambrel_stage1
xstage2  vdd33 0 d2 pb2 on_b out          ambrel_stage2
xsense   iref pb1 vdd33 vdd33 sg13_hv_pmos w=10u l=4u
vsense   iref    half     0
ehalf    half    0        vdd33 0 0.5
rload    out     half     100k
cload    out     0        10p

.save v(out) v(vdd33) i(vsense)
.control
set settle_worst = 0
tran 5n 100u 0 20n
let iref = i(vsense)
meas tran iref_final find iref at=100u
let settle_signal = iref
let settle_target = iref_final
let settle_band = 0.05 * iref_final
.endc
.include measure/settle.ngs
.control
let on_us = settle_time * 1e6
let iref_ua = iref_final * 1e6
print on_us iref_ua
.endc
.end

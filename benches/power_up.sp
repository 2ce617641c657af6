* Ambrel power-up bench
* ----------------------------------------------------------------------------
* power_up.sp     VDD33 ramp with VDD12 absent, then EN low
* ----------------------------------------------------------------------------

.include ../spice/ambrel.spice
.param vdd=3.3 vdd12=1.2

* ----------------------------------------------------------------------------
* supplies and pins
* ----------------------------------------------------------------------------
* VDD12 stays at 0 for 1 ms after the VDD33 ramp, then ramps in 10 us. With
* VDD12 up, VDD33 then falls at 1.2 ms, stays at 0 and ramps again at 1.5 ms.
* Both core pins stay low throughout.
vsupply  vdd33   0        pwl(0 0 10u {vdd} 1.2m {vdd} 1.21m 0 1.5m 0 1.51m {vdd})
vcore    vdd12   0        pwl(0 0 1.01m 0 1.02m {vdd12})
ven      en_in   0        0
rensrc   en_in   en       1k
cenpin   en      0        20f
vgain    g40_in  0        0
rg40src  g40_in  g40      1k
cg40pin  g40     0        20f
ehalf    half    0        vdd33 0 0.5
rrefsrc  half    ref      10k
rcmssrc  half    cms      10k

xdut     cms ref out en g40 loff vdd33 vdd12 0  ambrel
cloff    loff    0        20f
rload    out     half     100k
cload    out     0        10p

.save v(vdd33) v(vdd12) v(loff) v(xdut.on) v(xdut.on_b) v(xdut.high) v(xdut.high_b) i(vsupply) i(vcore)
.tran 100n 1.7m 0 2u
.control
run
* Levels are shares of the present VDD33, judged from half-way up the ramp.
* Below about 1.2 V the latches are unresolved, and no device of the driver
* conducts there.
let supply = v(vdd33) + 1e-6
let on_pct = 100 * v(xdut.on) / supply
let on_b_pct = 100 * v(xdut.on_b) / supply
let high_pct = 100 * v(xdut.high) / supply
meas tran en_max_pct max on_pct from=5u to=1.2m
meas tran en_b_min_pct min on_b_pct from=5u to=1.2m
meas tran g40_max_pct max high_pct from=5u to=1.2m
let idd = -(i(vsupply) + i(vcore))
meas tran idd_absent avg idd from=0.5m to=1m
meas tran idd_present avg idd from=1.1m to=1.2m
let idd_absent_na = idd_absent * 1e9
let idd_present_na = idd_present * 1e9
print idd_absent_na idd_present_na

* LOFF with VDD12 up, through VDD33's fall, absence and ramp
let loff_share = v(loff) / (v(vdd12) + 1e-6)
meas tran loff_max max loff_share from=1.02m to=1.7m
let loff_power_pct = 100 * loff_max
print loff_power_pct
.endc
.end

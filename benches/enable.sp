* Ambrel enable bench
* ----------------------------------------------------------------------------
* enable.sp       EN rising and falling on a steady supply, gain -40
* ----------------------------------------------------------------------------

.include ../spice/ambrel.spice
.param vdd=3.3 vdd12=1.2 en_from=0 en_to=1 sense=0

* ----------------------------------------------------------------------------
* supplies, pins and sources
* ----------------------------------------------------------------------------
vsupply  vdd33   0        {vdd}
vcore    vdd12   0        {vdd12}
* EN's edge as a share of VDD12, so the corner's VDD12 sets its level
ven      en_step 0        pwl(0 {en_from} 5u {en_from} 5.01u {en_to})
ben      en_in   0        v = v(en_step) * v(vdd12)
rensrc   en_in   en       1k
cenpin   en      0        20f
vgain    g40_in  0        {vdd12}
rg40src  g40_in  g40      1k
cg40pin  g40     0        20f
vmid     mid     0        {vdd/2}
rrefsrc  mid     ref      10k
vsense   sense   0        {vdd/2 + sense}
rcmssrc  sense   cms      10k

xdut     cms ref out en g40 loff vdd33 vdd12 0  ambrel
cloff    loff    0        20f
rload    out     mid      100k
cload    out     0        10p

.save v(out) v(vdd33) v(vdd12) v(loff) v(xdut.wake) v(xdut.lim) v(xdut.xamp.pb1)

* ----------------------------------------------------------------------------
* case 1, EN rises at 5 us from the disabled operating point
* ----------------------------------------------------------------------------
.control
set settle_worst = 0
tran 10n 100u 0 20n
meas tran out_final find v(out) at=100u
let wake_share = v(xdut.wake) / v(vdd33)
meas tran wake_fall when wake_share=0.5 fall=last

* The tail's gate drive stands for the bias, as in the startup bench.
let drive = v(vdd33) - v(xdut.xamp.pb1)
meas tran drive_final find drive at=100u
let drive_share = drive / drive_final
meas tran bias_95 when drive_share=0.95 cross=last
set bias_95 = "$&bias_95"
let settle_signal = v(out)
let settle_target = out_final
let settle_band = 0.01 * v(vdd33) / 2
set wake_fall = "$&wake_fall"

* LOFF from the start, with EN low, until WAKE's fall
let loff_share = v(loff) / v(vdd12)
meas tran loff_waking max loff_share from=0 to=$&wake_fall
meas tran lim_waking max v(xdut.lim) from=0 to=$&wake_fall
set loff_waking = "$&loff_waking"
.endc
.include measure/settle.ngs
.control
let settle_en_us = (settle_time - 5e-6) * 1e6
let wake_en_us = ($wake_fall - 5e-6) * 1e6
let bias_en_us = ($bias_95 - 5e-6) * 1e6
print settle_en_us wake_en_us bias_en_us

* ----------------------------------------------------------------------------
* case 2, EN falls at 5 us from the enabled operating point
* ----------------------------------------------------------------------------
* OUT then floats into its load at mid-rail, and the step is the largest
* distance from where it stood.
alterparam en_from = 1
alterparam en_to = 0
reset
tran 10n 40u 0 20n
meas tran out_on find v(out) at=4u
meas tran out_high max v(out) from=5u to=40u
meas tran out_low min v(out) from=5u to=40u
let disable_step_mv = max(out_high - out_on, out_on - out_low) * 1000
print disable_step_mv
let loff_share = v(loff) / v(vdd12)
meas tran loff_falling max loff_share from=0 to=40u
compose loff_low values $loff_waking $&loff_falling
let loff_disabled_pct = 100 * vecmax(loff_low)
print loff_disabled_pct

* ----------------------------------------------------------------------------
* case 3, as case 1 with the sense 2.5 mV above REF
* ----------------------------------------------------------------------------
* OUT ends 100 mV below mid-rail, so WAKE's fall leaves a step of 75 mV
* that settles at the bandwidth of the -40 loop. Printed, not a row.
alterparam en_from = 0
alterparam en_to = 1
alterparam sense = 2.5m
reset
set settle_worst = 0
tran 10n 150u 0 20n
meas tran out_final find v(out) at=150u
let settle_signal = v(out)
let settle_target = out_final
let settle_band = 0.01 * v(vdd33) / 2
.endc
.include measure/settle.ngs
.control
let settle_offset_us = (settle_time - 5e-6) * 1e6
let offset_out_mv = (out_final - v(vdd33)[0] / 2) * 1000
print settle_offset_us offset_out_mv
.endc
.end

* Ambrel start-up bench
* ----------------------------------------------------------------------------
* startup.sp      VDD33 ramp at -40, output into the 1% band
* ----------------------------------------------------------------------------

.include ../spice/ambrel.spice
.param vdd=3.3 vdd12=1.2 shift=0

* ----------------------------------------------------------------------------
* supplies and pins
* ----------------------------------------------------------------------------
vsupply  vdd33   0        pwl(0 0 10u {vdd})
vcore    vdd12   0        {vdd12}
ven      en_in   0        {vdd12}
rensrc   en_in   en       1k
cenpin   en      0        20f
vgain    g40_in  0        {vdd12}
rg40src  g40_in  g40      1k
cg40pin  g40     0        20f

* ----------------------------------------------------------------------------
* sources and load, following VDD33/2
* ----------------------------------------------------------------------------
* The dividers give each input its 10 kOhm source at VDD33/2. The load's
* return sits shift below VDD33/2, so in the second case a dead driver
* leaves OUT 100 mV low instead of drifting into the band by itself.
rcmstop  vdd33   cms      20k
rcmsbot  cms     0        20k
rreftop  vdd33   ref      20k
rrefbot  ref     0        20k
ehalf    half    0        vdd33 0 0.5
vshift   half    loadret  {shift}
rload    out     loadret  100k
cload    out     0        10p

xdut     cms ref out en g40 loff vdd33 vdd12 0  ambrel
cloff    loff    0        20f

.save v(out) v(vdd33) v(xdut.wake) v(xdut.xamp.pb1)

* ----------------------------------------------------------------------------
* case 1, load returned to VDD33/2
* ----------------------------------------------------------------------------
.control
set settle_worst = 0
tran 5n 100u 0 20n

* curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(out) v(vdd33) v(xdut.wake)

let settle_signal = v(out)
let settle_target = v(vdd33) / 2
let settle_band = 0.01 * v(vdd33) / 2
meas tran out_at_10us find v(out) at=10u
* The tail's gate drive stands for the bias, because PB1 stays a net
* between cells when the bias is drawn.
let drive = v(vdd33) - v(xdut.xamp.pb1)
meas tran drive_final find drive at=100u
let drive_share = drive / drive_final
meas tran bias_95 when drive_share=0.95 cross=last
meas tran out_final find v(out) at=100u

* WAKE's fall, and the step it leaves at OUT once the gain is -40
let wake_share = v(xdut.wake) / (v(vdd33) + 1e-6)
meas tran wake_fall when wake_share=0.5 fall=last
meas tran out_at_fall find v(out) at=wake_fall
let glitch_end = wake_fall + 10e-6
meas tran out_fall_max max v(out) from=$&wake_fall to=$&glitch_end
meas tran out_fall_min min v(out) from=$&wake_fall to=$&glitch_end
let wake_step = (out_final - out_at_fall) * 1000
let wake_glitch = max(out_fall_max - out_at_fall, out_at_fall - out_fall_min) * 1000
set wake_fall = "$&wake_fall"
set wake_step = "$&wake_step"
set wake_glitch = "$&wake_glitch"
.endc
.include measure/settle.ngs
.control
set settle_case1 = "$&settle_time"
set bias_95 = "$&bias_95"
let final_error = (out_final - v(vdd33)[length(time) - 1] / 2) * 1000
set final_error = "$&final_error"
let out_error = (out_at_10us - v(vdd33)[length(time) - 1] / 2) * 1000
set out_error_10us = "$&out_error"
.endc

* ----------------------------------------------------------------------------
* case 2, load returned 100 mV below VDD33/2
* ----------------------------------------------------------------------------
.control
alterparam shift=0.1
reset
tran 5n 100u 0 20n
let settle_signal = v(out)
let settle_target = v(vdd33) / 2
let settle_band = 0.01 * v(vdd33) / 2
.endc
.include measure/settle.ngs
.control
let case1_us = $settle_case1 * 1e6
let case2_us = settle_time * 1e6
print case1_us case2_us
let settle_us = $settle_worst * 1e6
let settled = settle_us lt 50
print settle_us settled
let bias_95_us = $bias_95 * 1e6
print bias_95_us
echo "out_error_final_mv = $final_error"
echo "out_error_10us_mv = $out_error_10us"
let wake_fall_us = $wake_fall * 1e6
print wake_fall_us
echo "wake_step_mv = $wake_step"
echo "wake_glitch_mv = $wake_glitch"
.endc
.end

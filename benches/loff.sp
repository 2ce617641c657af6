* Ambrel lead-off bench
* ----------------------------------------------------------------------------
* loff.sp         right-leg loop with mains, electrode off and back
* ----------------------------------------------------------------------------

.include ../spice/ambrel.spice
.param vdd=3.3 vdd12=1.2
* Gear, at the default tolerances: with reltol at 1e-4 the start-up
* transient that gives the operating point stopped at fast_hot (failures,
* note 27).
.option method=gear

* ----------------------------------------------------------------------------
* supplies and pins
* ----------------------------------------------------------------------------
vsupply  vdd33   0        {vdd}
vcore    vdd12   0        {vdd12}
ven      en_in   0        pwl(0 0 2u 0 2.01u {vdd12})
rensrc   en_in   en       1k
cenpin   en      0        20f
vgain    g40_in  0        {vdd12}
rg40src  g40_in  g40      1k
cg40pin  g40     0        20f
vmid     mid     0        {vdd/2}

* ----------------------------------------------------------------------------
* right-leg loop
* ----------------------------------------------------------------------------
* The front end is a unity buffer from the body into CMS's 10 kOhm source.
* The electrode's skin contact is a test switch, closed until 6 ms, open
* until 30 ms and closed again after.
rref     mid     ref      10k
xdut     cms ref out en g40 loff vdd33 vdd12 0  ambrel
ccable   out     0        10p
relec    out     skin     51k
celec    out     skin     47n
scontact skin    body     contact 0  swcontact
.model   swcontact sw     vt=0.5 vh=0.1 ron=1k roff=1t
vcontact contact 0        pwl(0 1 6m 1 6.001m 0 30m 0 30.001m 1)
cbody    body    0        220p
ebuf     buf     0        body 0 1
rcms     buf     cms      10k

* 2 pF to 230 V rms at 50 Hz, and a 1 uA, 1 us kick at 1 ms
vmains   mains   0        sin(0 325 50)
cmains   mains   body     2p
ikick    0       body     pulse(0 1u 1m 1n 1n 1u 1)

* one core gate on LOFF, with the bench's 20 fF of wire
cloff    loff    0        20f
xgatep   gate    loff     vdd12  vdd12  sg13_lv_pmos w=0.3u  l=0.13u
xgaten   gate    loff     0      0      sg13_lv_nmos w=0.15u l=0.13u

.save v(out) v(body) v(loff) v(xdut.lim) v(xdut.wake) v(vdd12) v(vdd33) v(contact)

* ----------------------------------------------------------------------------
* electrode in place, off, and back
* ----------------------------------------------------------------------------
.control
tran 100n 55m 0 2u
let wake_share = v(xdut.wake) / v(vdd33)
meas tran wake_fall when wake_share=0.5 fall=last
let loff_share = v(loff) / v(vdd12)

* in place, from WAKE's fall to the opening
meas tran false_max max loff_share from=$&wake_fall to=6m
let false_max_pct = false_max * 100

* off, a 20 ms window from 2 ms after the opening
let loff_high = loff_share gt 0.5
meas tran high_time integ loff_high from=8m to=28m
let off_share = high_time / 20e-3

* back, until LOFF stays low; a run that ends high gives the whole 25 ms
let after_return = time gt 30.001e-3
let loff_up = (loff_share gt 0.5) * after_return
let last_high = vecmax(time * loff_up)
let back_ms = (last_high - 30.001e-3) * 1e3
let back_ms = back_ms * (back_ms gt 0)

* for the datasheet, OUT's and the body's range with the electrode off
meas tran out_off_min min v(out) from=8m to=28m
meas tran out_off_max max v(out) from=8m to=28m
meas tran body_off_pp pp v(body) from=8m to=28m
meas tran body_on_pp pp v(body) from=1.5m to=6m
let body_on_mvpp = body_on_pp * 1000
meas tran lim_time integ v(xdut.lim) from=8m to=28m
let lim_share = lim_time / 20e-3 / v(vdd33)[0]
let wake_fall_us = wake_fall * 1e6
print wake_fall_us false_max_pct off_share back_ms lim_share body_on_mvpp body_off_pp out_off_min out_off_max

* curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata loff_event.txt v(out) v(body) v(loff)
.endc
.end

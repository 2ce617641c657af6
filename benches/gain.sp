* Ambrel gain bench
* ----------------------------------------------------------------------------
* gain.sp         endpoint slope of OUT against CMS, both gains
* ----------------------------------------------------------------------------
* CMS ramps slowly across the range instead of a DC sweep. The first point
* of a DC sweep is a fresh operating point, which ngspice's transient
* fallback failed to find with the limit in place (failures). The
* ramp's own operating point is found. The ramp takes 4 ms, about 180
* loop time constants at -40 and slow_cold; the lag that it leaves is the
* same at both endpoints, so the endpoint slope is the DC slope's.
*
* Each gain is ramped both ways, each ramp from a fresh operating point
* 0.25 V beyond one end of the output range, so a limit mode that engages
* as the driver powers up there and does not let go shows as LIM at that
* end. Every ramp follows a reset, so each starts from a fresh circuit.

.include ../spice/ambrel.spice
.param vdd=3.3 vdd12=1.2 gsel=0 dir=1
.param gnom={10 + 30 * gsel}
.param span={(vdd / 2 - 0.25) / gnom}
.param tramp=4m

* ----------------------------------------------------------------------------
* supplies, pins and sources
* ----------------------------------------------------------------------------
vsupply  vdd33   0        {vdd}
vcore    vdd12   0        {vdd12}
ven      en_in   0        {vdd12}
rensrc   en_in   en       1k
cenpin   en      0        20f
vgain    g40_in  0        {gsel*vdd12}
rg40src  g40_in  g40      1k
cg40pin  g40     0        20f
vref     ref_in  0        {vdd/2}
rrefsrc  ref_in  ref      10k
* CMS = VDD33/2 - dir span + 2 dir span t/tramp from 0.1 ms, past both
* endpoints but short of saturation.
bramp    cms     0        v = {vdd/2 - dir * span} + {2 * dir * span} * min(max((time - 0.1m) / {tramp}, 0), 1)
rcmssrc  cms     cms_pin  10k

* ----------------------------------------------------------------------------
* driver and electrode load
* ----------------------------------------------------------------------------
xdut     cms_pin ref out en g40 loff vdd33 vdd12 0  ambrel
cloff    loff    0        20f
vmid     mid     0        {vdd/2}
rload    out     mid      100k
cload    out     0        10p

.nodeset v(out)={vdd/2} v(xdut.sum)={vdd/2}

* ----------------------------------------------------------------------------
* ramps: -10 up and down, then -40 up and down
* ----------------------------------------------------------------------------
.control
set lims = ""
let out_low = 0.4
.endc

* -10, CMS rising, OUT falling: gain error and LIM at both ends
.control
tran 5u 4.1m
let out_high = vecmax(v(vdd33)) - 0.4
let ideal_gain = -10
.endc
.include measure/endpoints.ngs
.control
set error_g10 = "$&gain_error_pct"
set slope_g10 = "$&gain_slope"
meas tran lim_a find v(xdut.lim) when v(out)=out_low
meas tran lim_b find v(xdut.lim) when v(out)=out_high
set lims = "$lims $&lim_a $&lim_b"
.endc

* -10, CMS falling, OUT rising: LIM at both ends
.control
alterparam dir = -1
reset
tran 5u 4.1m
let out_high = vecmax(v(vdd33)) - 0.4
meas tran lim_a find v(xdut.lim) when v(out)=out_low
meas tran lim_b find v(xdut.lim) when v(out)=out_high
set lims = "$lims $&lim_a $&lim_b"
.endc

* -40, CMS rising: gain error and LIM at both ends
.control
alterparam gsel = 1
alterparam dir = 1
reset
tran 5u 4.1m
let out_high = vecmax(v(vdd33)) - 0.4
let ideal_gain = -40
.endc
.include measure/endpoints.ngs
.control
set error_g40 = "$&gain_error_pct"
set slope_g40 = "$&gain_slope"
meas tran lim_a find v(xdut.lim) when v(out)=out_low
meas tran lim_b find v(xdut.lim) when v(out)=out_high
set lims = "$lims $&lim_a $&lim_b"
.endc

* -40, CMS falling: LIM at both ends
.control
alterparam dir = -1
reset
tran 5u 4.1m
let out_high = vecmax(v(vdd33)) - 0.4
meas tran lim_a find v(xdut.lim) when v(out)=out_low
meas tran lim_b find v(xdut.lim) when v(out)=out_high
set lims = "$lims $&lim_a $&lim_b"
compose lim_ends values $lims
let lim_linear = 100 * vecmax(lim_ends) / vecmax(v(vdd33))
echo "lim_linear_pct = $&lim_linear"
echo "error_g10_pct = $error_g10"
echo "error_g40_pct = $error_g40"
echo "slope_g10 = $slope_g10"
echo "slope_g40 = $slope_g40"
.endc
.end

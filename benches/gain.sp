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

.include ../spice/ambrel.spice
.param vdd=3.3 vdd12=1.2 gsel=0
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
vgain    g40_in  0        {gsel*vdd12}
rg40src  g40_in  g40      1k
vref     ref_in  0        {vdd/2}
rrefsrc  ref_in  ref      10k
* CMS = VDD33/2 - span + 2 span t/tramp from 0.1 ms, past both endpoints
* but short of saturation; vcms adds the AC input and a DC offset.
bramp    cms_r   0        v = {vdd/2 - span} + {2 * span} * min(max((time - 0.1m) / {tramp}, 0), 1)
vcms     cms     cms_r    0 ac 1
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
* gain -10
* ----------------------------------------------------------------------------
* Each ramp takes OUT to 0.25 V from either rail at the nominal gain.
.control
tran 5u 4.1m
let cms_base = v(cms)[0]
let out_low = 0.4
let out_high = vecmax(v(vdd33)) - 0.4
let ideal_gain = -10
.endc
.include measure/endpoints.ngs
.control
set error_pct = "$&gain_error_pct"
set slope = "$&gain_slope"
meas tran lim_low_g10 find v(xdut.lim) when v(out)=out_low
meas tran lim_high_g10 find v(xdut.lim) when v(out)=out_high
set lim_low_g10 = "$&lim_low_g10"
set lim_high_g10 = "$&lim_high_g10"
.endc
.include measure/endpoint_aol.ngs
* LIM at a fresh operating point at each endpoint, a power-up there, where
* a mode may engage on the way and must let go
.control
alter vcms dc = $endpoint_low
op
let lim_op = v(xdut.lim)
set lim_op_low_g10 = "$&lim_op"
alter vcms dc = $endpoint_high
op
let lim_op = v(xdut.lim)
set lim_op_high_g10 = "$&lim_op"
.endc
.control
set error_g10 = "$error_pct"
set slope_g10 = "$slope"
set aol_low_g10 = "$aol_low"
set aol_high_g10 = "$aol_high"
.endc

* ----------------------------------------------------------------------------
* gain -40
* ----------------------------------------------------------------------------
.control
alterparam gsel=1
reset
tran 5u 4.1m
let cms_base = v(cms)[0]
let out_low = 0.4
let out_high = vecmax(v(vdd33)) - 0.4
let ideal_gain = -40
.endc
.include measure/endpoints.ngs
.control
set error_pct = "$&gain_error_pct"
set slope = "$&gain_slope"
meas tran lim_low_g40 find v(xdut.lim) when v(out)=out_low
meas tran lim_high_g40 find v(xdut.lim) when v(out)=out_high
set lim_low_g40 = "$&lim_low_g40"
set lim_high_g40 = "$&lim_high_g40"
.endc
.include measure/endpoint_aol.ngs
* LIM at a fresh operating point at each endpoint, a power-up there, where
* a mode may engage on the way and must let go
.control
alter vcms dc = $endpoint_low
op
let lim_op = v(xdut.lim)
set lim_op_low_g40 = "$&lim_op"
alter vcms dc = $endpoint_high
op
let lim_op = v(xdut.lim)
set lim_op_high_g40 = "$&lim_op"
.endc
.control
compose lim_ends values $lim_low_g10 $lim_high_g10 $lim_low_g40 $lim_high_g40 $lim_op_low_g10 $lim_op_high_g10 $lim_op_low_g40 $lim_op_high_g40
let lim_linear = 100 * vecmax(lim_ends) / v(vdd33)
echo "lim_linear_pct = $&lim_linear"
echo "error_g10_pct = $error_g10"
echo "error_g40_pct = $error_pct"
echo "slope_g10 = $slope_g10"
echo "slope_g40 = $slope"
echo "aol_low_g10_db = $aol_low_g10"
echo "aol_high_g10_db = $aol_high_g10"
echo "aol_low_g40_db = $aol_low"
echo "aol_high_g40_db = $aol_high"
.endc
.end

* Ambrel gain bench
* ----------------------------------------------------------------------------
* gain.sp         endpoint slope of OUT against CMS, both gains
* ----------------------------------------------------------------------------

.include ../spice/ambrel.spice
.param vdd=3.3 vdd12=1.2 gsel=0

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
vcms     cms     0        {vdd/2} ac 1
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
* Each sweep takes OUT to 0.25 V from either rail at the nominal gain, past
* both endpoints but short of saturation, where the limit's modes would
* switch inside the DC search.
.control
op
let span = (v(vdd33) / 2 - 0.25) / 10
let start = v(vdd33) / 2 - span
let stop = v(vdd33) / 2 + span
dc vcms $&start $&stop 0.0002
let out_low = 0.4
let out_high = vecmax(v(vdd33)) - 0.4
let ideal_gain = -10
.endc
.include measure/endpoints.ngs
.control
set error_pct = "$&gain_error_pct"
set slope = "$&gain_slope"
meas dc lim_low_g10 find v(xdut.lim) when v(out)=out_low
meas dc lim_high_g10 find v(xdut.lim) when v(out)=out_high
set lim_low_g10 = "$&lim_low_g10"
set lim_high_g10 = "$&lim_high_g10"
.endc
.include measure/endpoint_aol.ngs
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
op
let span = (v(vdd33) / 2 - 0.25) / 40
let start = v(vdd33) / 2 - span
let stop = v(vdd33) / 2 + span
dc vcms $&start $&stop 0.00005
let out_low = 0.4
let out_high = vecmax(v(vdd33)) - 0.4
let ideal_gain = -40
.endc
.include measure/endpoints.ngs
.control
set error_pct = "$&gain_error_pct"
set slope = "$&gain_slope"
meas dc lim_low_g40 find v(xdut.lim) when v(out)=out_low
meas dc lim_high_g40 find v(xdut.lim) when v(out)=out_high
compose lim_ends values $lim_low_g10 $lim_high_g10 $&lim_low_g40 $&lim_high_g40
let lim_linear = 100 * vecmax(lim_ends) / v(vdd33)[0]
set lim_linear = "$&lim_linear"
.endc
.include measure/endpoint_aol.ngs
.control
echo "lim_linear_pct = $lim_linear"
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

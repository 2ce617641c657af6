* Ambrel function bench
* ----------------------------------------------------------------------------
* function.sp     whole driver, 50 Hz tone on CMS at -40
* ----------------------------------------------------------------------------

.include ../spice/ambrel.spice
.param vdd=3.3 vdd12=1.2

* ----------------------------------------------------------------------------
* supplies, pins and sources
* ----------------------------------------------------------------------------
vsupply  vdd33   0        {vdd}
vcore    vdd12   0        {vdd12}
ven      en_in   0        pwl(0 0 100u 0 100.01u {vdd12})
rensrc   en_in   en       1k
cenpin   en      0        20f
vgain    g40_in  0        {vdd12}
rg40src  g40_in  g40      1k
cg40pin  g40     0        20f
vmid     mid     0        {vdd/2}
rrefsrc  mid     ref      10k
vcms     cms_in  0        sin({vdd/2} 10m 50 0 0 0)
rcmssrc  cms_in  cms      10k

xdut     cms ref out en g40 loff vdd33 vdd12 0  ambrel
cloff    loff    0        20f
rload    out     mid      100k
cload    out     0        10p

.save v(out) v(cms_in)
.tran 1u 40m 0 20u

.control
op
print v(out)
run

* The tone peaks at 25 ms and dips at 35 ms, in the second period.
meas tran out_peak find v(out) at=25m
meas tran out_dip find v(out) at=35m
meas tran cms_peak find v(cms_in) at=25m
meas tran cms_dip find v(cms_in) at=35m
let gain = (out_peak - out_dip) / (cms_peak - cms_dip)
print gain
.endc
.end

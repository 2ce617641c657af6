* Ambrel supply bench
* ----------------------------------------------------------------------------
* supply.sp       supply current enabled and idle, then disabled
* ----------------------------------------------------------------------------

.include ../spice/ambrel.spice
.param vdd=3.3 vdd12=1.2

* ----------------------------------------------------------------------------
* supplies, pins and sources
* ----------------------------------------------------------------------------
vsupply  vdd33   0        {vdd}
vcore    vdd12   0        {vdd12}
ven      en_in   0        pwl(0 {vdd12} 300u {vdd12} 300.01u 0)
rensrc   en_in   en       1k
cenpin   en      0        20f
vgain    g40_in  0        {vdd12}
rg40src  g40_in  g40      1k
cg40pin  g40     0        20f
vmid     mid     0        {vdd/2}
rrefsrc  mid     ref      10k
rcmssrc  mid     cms      10k

xdut     cms ref out en g40 loff vdd33 vdd12 0  ambrel
cloff    loff    0        20f
rload    out     mid      100k
cload    out     0        10p


.save v(out) i(vsupply) i(vcore)
.tran 50n 600u 0 1u
.control
op
print v(out)
run
let idd = -(i(vsupply) + i(vcore))
meas tran idd_on avg idd from=200u to=300u
meas tran idd_off avg idd from=500u to=600u
let idd_ua = idd_on * 1e6
let idd_off_na = idd_off * 1e9
print idd_ua idd_off_na
.endc
.end

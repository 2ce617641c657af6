* Ambrel ripple bench
* ----------------------------------------------------------------------------
* ripple.sp       100 mVpp 20 MHz square on VDD33 at -40
* ----------------------------------------------------------------------------

.include ../spice/ambrel.spice
.param vdd=3.3 vdd12=1.2

* ----------------------------------------------------------------------------
* supplies, pins and sources
* ----------------------------------------------------------------------------
vsupply  vdd33   0        pulse({vdd+0.05} {vdd-0.05} 0 1n 1n 24n 50n)
vcore    vdd12   0        {vdd12}
ven      en_in   0        {vdd12}
rensrc   en_in   en       1k
cenpin   en      0        20f
vgain    g40_in  0        {vdd12}
rg40src  g40_in  g40      1k
cg40pin  g40     0        20f
vmid     mid     0        {vdd/2}
rrefsrc  mid     ref      10k
rcmssrc  mid     cms      10k

* ----------------------------------------------------------------------------
* driver and electrode load
* ----------------------------------------------------------------------------
xdut     cms ref out en g40 loff vdd33 vdd12 0  ambrel
cloff    loff    0        20f
rload    out     mid      100k
cload    out     0        10p

.save v(out) v(vdd33)
.tran 0.1n 4u 0 0.25n
.control
op
print v(out)
run
meas tran out_pp pp v(out) from=3u to=4u
meas tran supply_pp pp v(vdd33) from=3u to=4u
let out_pp_mv = out_pp * 1000
print out_pp_mv
.endc
.end

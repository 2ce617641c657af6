* Ambrel step bench
* ----------------------------------------------------------------------------
* step.sp         100 mV output step at -40, for the model's agreement
* ----------------------------------------------------------------------------

.include ../spice/ambrel.spice
.param vdd=3.3 vdd12=1.2 cms_step=-2.475m step_at=20u stop_at=420u

* ----------------------------------------------------------------------------
* supplies, pins and sources
* ----------------------------------------------------------------------------
vsupply  vdd33   0        {vdd}
vcore    vdd12   0        {vdd12}
ven      en_in   0        {vdd12}
rensrc   en_in   en       1k
cenpin   en      0        20f
vgain    g40_in  0        {vdd12}
rg40src  g40_in  g40      1k
cg40pin  g40     0        20f
vmid     mid     0        {vdd/2}
rrefsrc  mid     ref      10k
vcms     cms_in  0        pwl(0 {vdd/2} {step_at} {vdd/2} {step_at+100n} {vdd/2+cms_step})
rcmssrc  cms_in  cms      10k

xdut     cms ref out en g40 loff vdd33 vdd12 0  ambrel
cloff    loff    0        20f
rload    out     mid      100k
cload    out     0        10p

.save v(out)
.tran 20n {stop_at} 0 100n

* The model bench reads the waveform and measures both settling times
* the same way.
.control
run
wrdata step.txt v(out)
.endc
.end

* Ambrel slew bench
* ----------------------------------------------------------------------------
* slew.sp         output slew and limits at -10, for the model
* ----------------------------------------------------------------------------

.include ../spice/ambrel.spice
.param vdd=3.3 vdd12=1.2

* ----------------------------------------------------------------------------
* supplies, pins and sources
* ----------------------------------------------------------------------------
vsupply  vdd33   0        {vdd}
vcore    vdd12   0        {vdd12}
ven      en_in   0        {vdd12}
rensrc   en_in   en       1k
cenpin   en      0        20f
rg40src  0       g40      1k
cg40pin  g40     0        20f
vmid     mid     0        {vdd/2}
rrefsrc  mid     ref      10k

* CMS 0.5 V above mid-rail drives OUT into its low limit, and 0.5 V below
* into its high limit; each edge takes 100 ns.
vcms     cms_in  0        pwl(0 {vdd/2} 20u {vdd/2} 20.1u {vdd/2+0.5} 80u {vdd/2+0.5} 80.1u {vdd/2-0.5})
rcmssrc  cms_in  cms      10k

xdut     cms ref out en g40 loff vdd33 vdd12 0  ambrel
cloff    loff    0        20f
rload    out     mid      100k
cload    out     0        10p

.save v(out)
.tran 20n 140u 0 50n

* The model bench measures the slopes and levels on the waveform.
.control
run
wrdata slew.txt v(out)
.endc
.end

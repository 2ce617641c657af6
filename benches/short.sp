* Ambrel output short bench
* ----------------------------------------------------------------------------
* short.sp        electrode shorted to VDD33 and to VSS, gain -40
* ----------------------------------------------------------------------------

.include ../spice/ambrel.spice
.param vdd=3.3 vdd12=1.2

vsupply  vdd33   0        {vdd}
vcore    vdd12   0        {vdd12}
ven      en_in   0        {vdd12}
rensrc   en_in   en       1k
vgain    g40_in  0        {vdd12}
rg40src  g40_in  g40      1k
vmid     mid     0        {vdd/2}

* ----------------------------------------------------------------------------
* copy H, OUT shorted to VDD33 through 1 ohm
* ----------------------------------------------------------------------------
rrefh    mid     refh     10k
rcmsh    mid     cmsh     10k
xduth    cmsh refh outh en g40 vdd33 vdd12 0  ambrel
vshorth  vdd33   shorth   0
rshorth  shorth  outh     1

* ----------------------------------------------------------------------------
* copy L, OUT shorted to VSS through 1 ohm
* ----------------------------------------------------------------------------
rrefl    mid     refl     10k
rcmsl    mid     cmsl     10k
xdutl    cmsl refl outl en g40 vdd33 vdd12 0  ambrel
vshortl  shortl  0        0
rshortl  outl    shortl   1

.control
op
print v(outh) v(xduth.xamp.d2) v(outl) v(xdutl.xamp.d2)
let short_vdd_ma = i(vshorth) * 1000
let short_vss_ma = i(vshortl) * 1000
print short_vdd_ma short_vss_ma
.endc
.end

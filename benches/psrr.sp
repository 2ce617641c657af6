* Ambrel PSRR bench
* ----------------------------------------------------------------------------
* psrr.sp         input-referred rejection of VDD33 at -40
* ----------------------------------------------------------------------------

.include ../spice/ambrel.spice
.param vdd=3.3 vdd12=1.2

* Two drivers run in one AC analysis: copy C takes the signal on CMS,
* copy S on its own VDD33.
vcore    vdd12   0        {vdd12}
ven      en_in   0        {vdd12}
rensrc   en_in   en       1k
cenpin   en      0        20f
vgain    g40_in  0        {vdd12}
rg40src  g40_in  g40      1k
cg40pin  g40     0        20f
vmid     mid     0        {vdd/2}

* ----------------------------------------------------------------------------
* copy C, signal on CMS
* ----------------------------------------------------------------------------
vsupplyc vddc    0        {vdd}
vcms     cms_in  0        {vdd/2} ac 1
rcmsc    cms_in  cmsc     10k
rrefc    mid     refc     10k
xdutc    cmsc refc outc en g40 loffc vddc vdd12 0  ambrel
cloffc   loffc   0        20f
rloadc   outc    mid      100k
cloadc   outc    0        10p

* ----------------------------------------------------------------------------
* copy S, signal on VDD33
* ----------------------------------------------------------------------------
vsupplys vdds    0        {vdd} ac 1
rcmss    mid     cmss     10k
rrefs    mid     refs     10k
xduts    cmss refs outs en g40 loffs vdds vdd12 0  ambrel
cloffs   loffs   0        20f
rloads   outs    mid      100k
cloads   outs    0        10p

.control
op
print v(outc) v(outs)
ac dec 20 10 10meg
let rejection = db(v(outc) / v(outs))
meas ac psrr_1k_db find rejection at=1k
meas ac psrr_1meg_db find rejection at=1meg
let signal_db = db(v(outc))
meas ac signal_gain_db find signal_db at=1k

* the two parts of the 1 MHz figure
let supply_db = db(v(outs))
meas ac signal_1meg_db find signal_db at=1meg
meas ac supply_1meg_db find supply_db at=1meg
.endc
.end

* Ambrel limit bench
* ----------------------------------------------------------------------------
* limit.sp        OUT held through 1 ohm, four faults, then released
* ----------------------------------------------------------------------------

.include ../spice/ambrel.spice
.param vdd=3.3 vdd12=1.2
.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* supplies and pins
* ----------------------------------------------------------------------------
vsupply  vdd33   0        {vdd}
vcore    vdd12   0        {vdd12}
ven      en_in   0        pwl(0 0 2u 0 2.01u {vdd12})
rensrc   en_in   en       1k
cenpin   en      0        20f
vgain    g40_in  0        {vdd12}
rg40src  g40_in  g40      1k
cg40pin  g40     0        20f
vmid     mid     0        {vdd/2}

* The sense moves 100 mV off REF as the fault is applied, so that the loop
* pushes into it, and comes back as the fault is removed.
* EN rises at 2 us, and the fault lasts from 100 us to 250 us.
vup      sense_up   0     pwl(0 {vdd/2} 100u {vdd/2} 101u {vdd/2-0.1} 250u {vdd/2-0.1} 251u {vdd/2})
vdown    sense_down 0     pwl(0 {vdd/2} 100u {vdd/2} 101u {vdd/2+0.1} 250u {vdd/2+0.1} 251u {vdd/2})
vfault   fault      0     pwl(0 0 100u 0 100.001u 1 250u 1 250.001u 0)
.model   swfault    sw    vt=0.5 vh=0.1 ron=1 roff=1t

* ----------------------------------------------------------------------------
* four copies, each with its sense, its load and its fault
* ----------------------------------------------------------------------------
* Each copy's OUT pin reaches the load through a 0 V source, so the figure is
* the driver's own current and not the load's.

* A, short to VSS, sourcing
rrefa    mid     refa     10k
rcmsa    sense_up   cmsa  10k
xduta    cmsa refa pina en g40 loffa vdd33 vdd12 0  ambrel
cloffa   loffa   0        20f
vpina    pina    outa     0
rloada   outa    mid      100k
cloada   outa    0        10p
sfaulta  outa    0        fault 0  swfault

* B, short to VDD33, sinking
rrefb    mid     refb     10k
rcmsb    sense_down cmsb  10k
xdutb    cmsb refb pinb en g40 loffb vdd33 vdd12 0  ambrel
cloffb   loffb   0        20f
vpinb    pinb    outb     0
rloadb   outb    mid      100k
cloadb   outb    0        10p
sfaultb  outb    vdd33    fault 0  swfault

* C, short to mid-rail, loop pushing up
rrefc    mid     refc     10k
rcmsc    sense_up   cmsc  10k
xdutc    cmsc refc pinc en g40 loffc vdd33 vdd12 0  ambrel
cloffc   loffc   0        20f
vpinc    pinc    outc     0
rloadc   outc    mid      100k
cloadc   outc    0        10p
sfaultc  outc    mid      fault 0  swfault

* D, short to mid-rail, loop pushing down
rrefd    mid     refd     10k
rcmsd    sense_down cmsd  10k
xdutd    cmsd refd pind en g40 loffd vdd33 vdd12 0  ambrel
cloffd   loffd   0        20f
vpind    pind    outd     0
rloadd   outd    mid      100k
cloadd   outd    0        10p
sfaultd  outd    mid      fault 0  swfault

* E, limit reference after a 10 us VDD33 ramp with EN high
vsupplye vdd33e  0        pwl(0 0 10u {vdd})
rene     vdd12   ene      1k
cene     ene     0        20f
rrefe    mid     refe     10k
rcmse    mid     cmse     10k
xdute    cmse refe oute ene g40 loffe vdd33e vdd12 0  ambrel
cloffe   loffe   0        20f
rloade   oute    mid      100k
cloade   oute    0        10p

.save v(outa) v(outb) v(outc) v(outd) i(vpina) i(vpinb) i(vpinc) i(vpind)
.save v(xduta.lim) v(xdutb.lim) v(xdutc.lim) v(xdutd.lim)
.save v(loffa) v(loffb) v(loffc) v(loffd) v(vdd12) v(vdd33) v(xdute.xamp.xlimit.rx) v(vdd33e)

* ----------------------------------------------------------------------------
* faults
* ----------------------------------------------------------------------------
.control
tran 20n 500u 0 100n

* steady current over the fault's last 30 us, in uA, as a magnitude
meas tran ia avg i(vpina) from=220u to=250u
meas tran ib avg i(vpinb) from=220u to=250u
meas tran ic avg i(vpinc) from=220u to=250u
meas tran id avg i(vpind) from=220u to=250u
let i_short_vss_ua = abs(ia) * 1e6
let i_short_vdd_ua = abs(ib) * 1e6
let i_mid_up_ua = abs(ic) * 1e6
let i_mid_down_ua = abs(id) * 1e6
print i_short_vss_ua i_short_vdd_ua i_mid_up_ua i_mid_down_ua
compose held values i_short_vss_ua i_short_vdd_ua i_mid_up_ua i_mid_down_ua
let current_max_ua = vecmax(held)
let current_min_ua = vecmin(held)
print current_max_ua current_min_ua

* LIM and LOFF high through the fault's last 50 us
meas tran lima min v(xduta.lim) from=200u to=250u
meas tran limb min v(xdutb.lim) from=200u to=250u
meas tran limc min v(xdutc.lim) from=200u to=250u
meas tran limd min v(xdutd.lim) from=200u to=250u
meas tran loffa_low min v(loffa) from=200u to=250u
meas tran loffb_low min v(loffb) from=200u to=250u
meas tran loffc_low min v(loffc) from=200u to=250u
meas tran loffd_low min v(loffd) from=200u to=250u
let half33 = v(vdd33)[0] / 2
let half12 = v(vdd12)[0] / 2
let lim_high = (lima gt half33) + (limb gt half33) + (limc gt half33) + (limd gt half33)
let loff_high = (loffa_low gt half12) + (loffb_low gt half12) + (loffc_low gt half12) + (loffd_low gt half12)
let flag_cases = (lima gt half33) * (loffa_low gt half12) + (limb gt half33) * (loffb_low gt half12) + (limc gt half33) * (loffc_low gt half12) + (limd gt half33) * (loffd_low gt half12)
print lim_high loff_high flag_cases

* limit reference after the ramp, within 10 % of its value at 500 us
meas tran rx_final find v(xdute.xamp.xlimit.rx) at=500u
set settle_worst = 0
let settle_signal = v(xdute.xamp.xlimit.rx)
let settle_target = rx_final
let settle_band = 0.1 * rx_final
.endc
.include measure/settle.ngs
.control
let reference_from_start_us = settle_time * 1e6
let reference_us = max(reference_from_start_us - 10, 0)
print reference_from_start_us reference_us

* recovery into the 1 % band of OUT's final value once the fault is gone
set settle_worst = 0
meas tran outa_final find v(outa) at=500u
let settle_signal = v(outa)
let settle_target = outa_final
let settle_band = 0.01 * v(vdd33) / 2
.endc
.include measure/settle.ngs
.control
let recovery_a_us = (settle_time - 250e-6) * 1e6
meas tran outb_final find v(outb) at=500u
let settle_signal = v(outb)
let settle_target = outb_final
.endc
.include measure/settle.ngs
.control
let recovery_b_us = (settle_time - 250e-6) * 1e6
meas tran outc_final find v(outc) at=500u
let settle_signal = v(outc)
let settle_target = outc_final
.endc
.include measure/settle.ngs
.control
let recovery_c_us = (settle_time - 250e-6) * 1e6
meas tran outd_final find v(outd) at=500u
let settle_signal = v(outd)
let settle_target = outd_final
.endc
.include measure/settle.ngs
.control
let recovery_d_us = (settle_time - 250e-6) * 1e6
let recovery_us = ($settle_worst - 250e-6) * 1e6
print recovery_a_us recovery_b_us recovery_c_us recovery_d_us recovery_us
.endc
.end

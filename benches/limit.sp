* Ambrel limit bench
* ----------------------------------------------------------------------------
* limit.sp        OUT held through 1 ohm, four faults, then released
* ----------------------------------------------------------------------------

.include ../spice/ambrel.spice
.param vdd=3.3 vdd12=1.2
.param push=0.1 to_vss=0 to_vdd=0 to_mid=0 supply_from={vdd} en_high=0
* Gear, at the default tolerances: with reltol at 1e-4 and vntol at 1e-5
* the start-up transient that gives the operating point stopped in two of
* ten samples at typ (failures, note 27).
.option method=gear

* ----------------------------------------------------------------------------
* supplies and pins
* ----------------------------------------------------------------------------
* The fault cases start disabled and raise EN at 2 us. The reference case
* ramps VDD33 from 0 in 10 us with EN already high.
vsupply  vdd33   0        pwl(0 {supply_from} 10u {vdd})
vcore    vdd12   0        {vdd12}
ven      en_in   0        pwl(0 {en_high*vdd12} 2u {en_high*vdd12} 2.01u {vdd12})
rensrc   en_in   en       1k
cenpin   en      0        20f
vgain    g40_in  0        {vdd12}
rg40src  g40_in  g40      1k
cg40pin  g40     0        20f
vmid     mid     0        {vdd/2}

* ----------------------------------------------------------------------------
* sense, load and fault
* ----------------------------------------------------------------------------
* The fault lasts from 60 us to 190 us. Over the same time the sense sits
* push below REF, so that the loop pushes OUT up into the fault, or above it
* for a negative push. OUT reaches the load through a 0 V source, so the
* figure is the driver's own current and not the load's.
rref     mid     ref      10k
vsense   sense   0        pwl(0 {vdd/2} 60u {vdd/2} 61u {vdd/2-push} 190u {vdd/2-push} 191u {vdd/2})
rcms     sense   cms      10k
xdut     cms ref pin en g40 loff vdd33 vdd12 0  ambrel
cloff    loff    0        20f
vpin     pin     out      0
rload    out     mid      100k
cload    out     0        10p

* Each fault is a conductance of 1 S, 1 Ohm, that rises and falls in
* 100 ns, smooth for the simulator where an ideal switch stopped the step.
vfault   fault   0        pwl(0 0 60u 0 60.1u 1 190u 1 190.1u 0)
bfvss    out     0        i = v(out) * v(fault) * {to_vss}
bfvdd    out     vdd33    i = (v(out) - v(vdd33)) * v(fault) * {to_vdd}
bfmid    out     mid      i = (v(out) - v(mid)) * v(fault) * {to_mid}

.save v(out) i(vpin) v(xdut.lim) v(loff) v(vdd33) v(vdd12) v(xdut.xamp.xlimit.rx)

* ----------------------------------------------------------------------------
* faults, one transient each
* ----------------------------------------------------------------------------
.control
* fault times for fault_case.ngs
let fault_on = 60e-6
let fault_off = 190e-6
set held = ""
set flagged = 0
set settle_worst = 0
.endc

* short vss
.control
set case = short_vss
alterparam to_vss = 1
alterparam push = 0.1
reset
tran 20n 400u 0 100n
.endc
.include measure/fault_case.ngs
.include measure/settle.ngs
.control
let recovery_us = (settle_time - fault_off) * 1e6
echo "recovery_{$case}_us = $&recovery_us"
.endc

* short vdd
.control
set case = short_vdd
alterparam to_vss = 0
alterparam to_vdd = 1
alterparam push = -0.1
reset
tran 20n 400u 0 100n
.endc
.include measure/fault_case.ngs
.include measure/settle.ngs
.control
let recovery_us = (settle_time - fault_off) * 1e6
echo "recovery_{$case}_us = $&recovery_us"
.endc

* mid up
.control
set case = mid_up
alterparam to_vdd = 0
alterparam to_mid = 1
alterparam push = 0.1
reset
tran 20n 400u 0 100n
.endc
.include measure/fault_case.ngs
.include measure/settle.ngs
.control
let recovery_us = (settle_time - fault_off) * 1e6
echo "recovery_{$case}_us = $&recovery_us"
.endc

* mid down
.control
set case = mid_down
alterparam to_mid = 1
alterparam push = -0.1
reset
tran 20n 400u 0 100n
.endc
.include measure/fault_case.ngs
.include measure/settle.ngs
.control
let recovery_us = (settle_time - fault_off) * 1e6
echo "recovery_{$case}_us = $&recovery_us"
.endc

.control
compose currents values $held
let current_max_ua = vecmax(currents)
let current_min_ua = vecmin(currents)
let flag_cases = $flagged
let recovery_us = ($settle_worst - fault_off) * 1e6
print current_max_ua current_min_ua flag_cases recovery_us

* ----------------------------------------------------------------------------
* limit reference after a VDD33 ramp, EN high
* ----------------------------------------------------------------------------
* The current through the reference resistor is V(RX) / R, so V(RX) within
* 10 % of its final value stands for the current.
alterparam to_mid = 0
alterparam supply_from = 0
alterparam en_high = 1
reset
tran 20n 100u 0 100n
meas tran rx_final find v(xdut.xamp.xlimit.rx) at=100u
let settle_signal = v(xdut.xamp.xlimit.rx)
let settle_target = rx_final
let settle_band = 0.1 * rx_final
.endc
.include measure/settle.ngs
.control
* A reference that never starts sits in its band from the first point, so
* it is given 1 ms instead.
let reference_from_start_us = settle_time * 1e6
let reference_us = max(reference_from_start_us - 10, 0) + 1e3 * (rx_final lt 0.3)
let reference_mv = rx_final * 1e3
print reference_from_start_us reference_us reference_mv
.endc
.end

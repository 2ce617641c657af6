* Ambrel measurement case
* ----------------------------------------------------------------------------
* fault_case_missing.sp     the lead-off flag was not saved
* ----------------------------------------------------------------------------
* expect-error
* The deck has no LOFF node, so the flag count cannot be made.

vdd33  vdd33 0 3.3
vdd12  vdd12 0 1.2
ipin   0 pinx pwl(0 0 60u 0 60.1u -50u 150u -50u 150.1u -30u 190u -30u 190.1u 0)
vpin   pinx 0 0
vout   out 0 pwl(0 1.65 190u 1.65 300u 1.60)
xdut   stub
.subckt stub
vlim   lim 0 pwl(0 0 61u 0 61.1u 3.3 192u 3.3 192.1u 0)
.ends stub

.control
let fault_on = 60e-6
let fault_off = 190e-6
set held = ""
set flagged = 0
set case = sink
tran 100n 400u 0 100n
.endc
.include ../../benches/measure/fault_case.ngs
.end

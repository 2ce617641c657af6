* Ambrel measurement case
* ----------------------------------------------------------------------------
* fault_case_known.sp       held current and flags of two made-up faults
* ----------------------------------------------------------------------------
* expect i_sink_ua        30.0   0.05
* expect flagged_sink      1     0
* expect i_source_ua      20.0   0.05
* expect flagged_both      1     0
* expect out_final_v       1.60  0.001
* The fault runs from 60 us to 190 us. In the first case OUT's pin sinks
* 50 uA until 150 us and 30 uA over the last 40 us, so only the last 30 us
* give 30 uA; LIM and LOFF are high from 61 us and 80 us to past the end.
* In the second the pin sources 20 uA, and LIM drops from 165 us to 168 us,
* inside the flag window that starts 100 us after the fault, so that case
* is not counted. OUT ends at 1.60 V.

vdd33  vdd33 0 3.3
vdd12  vdd12 0 1.2
ipin   0 pinx pwl(0 0 60u 0 60.1u -50u 150u -50u 150.1u -30u 190u -30u 190.1u 0)
vpin   pinx 0 0
vout   out 0 pwl(0 1.65 190u 1.65 300u 1.60)
vloff  loff 0 pwl(0 0 80u 0 80.1u 1.2 195u 1.2 195.1u 0)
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
.control
echo "flagged_sink = $flagged"
echo "out_final_v = $&out_final"
set case = source
alter @ipin[pwl] = [ 0 0 60u 0 60.1u 20u 190u 20u 190.1u 0 ]
alter @v.xdut.vlim[pwl] = [ 0 0 61u 0 61.1u 3.3 165u 3.3 165.1u 0 168u 0 168.1u 3.3 192u 3.3 192.1u 0 ]
tran 100n 400u 0 100n
.endc
.include ../../benches/measure/fault_case.ngs
.control
echo "flagged_both = $flagged"
.endc
.end

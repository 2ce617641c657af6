* Ambrel measurement case
* ----------------------------------------------------------------------------
* settle_no_target.sp       the deck forgot its target
* ----------------------------------------------------------------------------
* expect-error

vout out 0 pwl(0 0 10u 1.65 60u 1.65)
.control
set settle_worst = 0
tran 10n 60u
let settle_band = 0.0165
.endc
.include ../../benches/measure/settle.ngs
.control
echo "settle_worst = $settle_worst"
.endc
.end

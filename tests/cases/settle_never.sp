* Ambrel measurement case
* ----------------------------------------------------------------------------
* settle_never.sp           a run that ends outside the band
* ----------------------------------------------------------------------------
* expect settle_first    60e-6  0.001e-6
* expect settle_worst    60e-6  0.001e-6
* The ramp stops 20 mV short of 1.65 V, so the figure is the run's end.

vout out 0 pwl(0 0 10u 1.63 60u 1.63)
.control
set settle_worst = 0
tran 10n 60u
let settle_signal = v(out)
let settle_target = 1.65
let settle_band = 0.0165
.endc
.include ../../benches/measure/settle.ngs
.control
echo "settle_first = $&settle_time"
echo "settle_worst = $settle_worst"
.endc
.end

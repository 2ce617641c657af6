* Ambrel measurement case
* ----------------------------------------------------------------------------
* settle_fast_first.sp      later of two settling times, fast case first
* ----------------------------------------------------------------------------
* expect settle_first    18.375e-6 0.02e-6
* expect settle_second   30.07e-6  0.02e-6
* expect settle_worst    30.07e-6  0.02e-6
* The second ramp leaves the 16.5 mV band around 1.65 V for the last time at
* 30.07 us (falling through 1.6665 V), the first at 18.375 us (rising
* through 1.6335 V). The step is 10 ns.

vout out 0 pwl(0 0 10u 1.6 20u 1.64 20.2u 1.65 60u 1.65)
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
alter vout pwl = [ 0 0  10u 1.7  30u 1.67  30.4u 1.65  60u 1.65 ]
tran 10n 60u
let settle_signal = v(out)
let settle_target = 1.65
let settle_band = 0.0165
.endc
.include ../../benches/measure/settle.ngs
.control
echo "settle_second = $&settle_time"
echo "settle_worst = $settle_worst"
.endc
.end

* Ambrel measurement case
* ----------------------------------------------------------------------------
* endpoints_no_crossing.sp  sweep too narrow to reach the endpoints
* ----------------------------------------------------------------------------
* expect-error

vcms  cms  0  pwl(0 1.64 1m 1.66)
bout  out  0  v = 1.65 - 40 * (v(cms) - 1.65)
rout  out  0  1k

.control
tran 1u 1m 0 1u
let out_low = 0.4
let out_high = 2.9
let ideal_gain = -40
.endc
.include ../../benches/measure/endpoints.ngs
.control
print gain_slope gain_error_pct
.endc
.end

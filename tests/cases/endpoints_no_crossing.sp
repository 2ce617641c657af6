* Ambrel measurement case
* ----------------------------------------------------------------------------
* endpoints_no_crossing.sp  sweep too narrow to reach the endpoints
* ----------------------------------------------------------------------------
* expect-error

vcms  cms  0  1.65
bout  out  0  v = 1.65 - 40 * (v(cms) - 1.65)
rout  out  0  1k

.control
dc vcms 1.64 1.66 0.0001
let out_low = 0.4
let out_high = 2.9
let ideal_gain = -40
.endc
.include ../../benches/measure/endpoints.ngs
.control
print gain_slope gain_error_pct
.endc
.end

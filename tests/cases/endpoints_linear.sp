* Ambrel measurement case
* ----------------------------------------------------------------------------
* endpoints_linear.sp       slope of an exactly linear transfer
* ----------------------------------------------------------------------------
* expect gain_slope      -38.000  0.005
* expect gain_error_pct    5.000  0.01

vcms  cms  0  pwl(0 1.55 1m 1.75)
bout  out  0  v = 1.65 - 38 * (v(cms) - 1.65)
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

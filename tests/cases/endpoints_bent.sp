* Ambrel measurement case
* ----------------------------------------------------------------------------
* endpoints_bent.sp         slope between endpoints of a bent transfer
* ----------------------------------------------------------------------------
* expect gain_slope      -38.6369  0.005
* expect gain_error_pct    3.4077  0.015
* out = 1.65 - 40 u - 160 u^2 with u = cms - 1.65 crosses 0.4 V at
* u = 0.028093 and 2.9 V at u = -0.036612. The ramp runs downwards.

vcms  cms  0  pwl(0 1.75 1m 1.55)
bout  out  0  v = 1.65 - 40 * (v(cms) - 1.65) - 160 * (v(cms) - 1.65) * (v(cms) - 1.65)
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

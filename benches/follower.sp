* Ambrel follower bench
* ----------------------------------------------------------------------------
* follower.sp     amplifier as a unity-gain follower, electrode load
* ----------------------------------------------------------------------------

.include ../spice/ambrel_opamp.spice
.include ../spice/ambrel_ls.spice
.param vdd=3.3 vdd12=1.2

* ----------------------------------------------------------------------------
* supplies, enable and reference
* ----------------------------------------------------------------------------
vsupply  vdd33   0        {vdd}
vcore    vdd12   0        {vdd12}
ven      en_in   0        {vdd12}
rensrc   en_in   en       1k
xshift   vdd12 vdd33 0 en on on_b  ambrel_ls
vref     ref_in  0        {vdd/2}
vmid     mid     0        {vdd/2}

* ----------------------------------------------------------------------------
* copy V, voltage injection at the output
* ----------------------------------------------------------------------------
rrefv    ref_in  inpv     10k
xampv    vdd33 0 inpv loopv_y on on_b loopv_x wakev  ambrel_opamp
vloopv   loopv_y loopv_x  dc 0 ac 1
rloadv   loopv_x mid      100k
cloadv   loopv_x 0        10p

* ----------------------------------------------------------------------------
* copy I, current injection at the output
* ----------------------------------------------------------------------------
rrefi    ref_in  inpi     10k
xampi    vdd33 0 inpi loopi_y on on_b loopi_x wakei  ambrel_opamp
vloopi   loopi_y loopi_x  dc 0
iloopi   0       loopi_x  dc 0 ac 1
rloadi   loopi_x mid      100k
cloadi   loopi_x 0        10p

.control
op
print v(loopv_x) v(xampv.d2) v(xampv.pb1) v(xampv.pb2) v(xampv.nb)
let gm1 = @n.xampv.xstage1.xm2.nsg13_hv_pmos[gm]
let gm6 = @n.xampv.xstage2.xm6.nsg13_hv_nmos[gm]
set gm1_us = "$&gm1"
set gm6_us = "$&gm6"

* Rz is sixteen rhigh units in parallel
let rz_conductance = 0
foreach unit 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  set rz_unit = @n.xampv.xstage2.xrz{$unit}.nr1[r_dc]
  let rz_conductance = rz_conductance + 1 / $rz_unit
end
let rz_ohm = 1 / rz_conductance
let rz_gm6 = rz_ohm * gm6
set rz_ohm = "$&rz_ohm"
set rz_gm6 = "$&rz_gm6"
.endc
.include measure/loop_gain.ngs
.include measure/margin.ngs
.control
let amplifier = mag(v(loopv_x) / (v(inpv) - v(loopv_y)))
meas ac gain_10k find amplifier at=10k
let gbw_mhz = gain_10k * 10e3 / 1e6
let ugf_mhz = loop_ugf / 1e6
let gm1_us = $gm1_us * 1e6
let gm6_us = $gm6_us * 1e6
print gm1_us gm6_us gbw_mhz ugf_mhz
echo "rz_ohm = $rz_ohm"
echo "rz_gm6 = $rz_gm6"
echo "pm_deg = $&loop_pm"
.endc
.end

* Ambrel follower bench
* ----------------------------------------------------------------------------
* follower.sp     amplifier as a unity-gain follower, stage probes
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
cenpin   en      0        20f
xshift   vdd12 vdd33 0 en on on_b  ambrel_ls
vref     ref_in  0        {vdd/2}
vmid     mid     0        {vdd/2}

* ----------------------------------------------------------------------------
* copy V, voltage injection at the output
* ----------------------------------------------------------------------------
rrefv    ref_in  inpv     10k
xampv    vdd33 0 inpv loopv_y on on_b loopv_x wakev limv ambrel_opamp
vloopv   loopv_y loopv_x  dc 0 ac 1
rloadv   loopv_x mid      100k
cloadv   loopv_x 0        10p

* ----------------------------------------------------------------------------
* copy I, current injection at the output
* ----------------------------------------------------------------------------
rrefi    ref_in  inpi     10k
xampi    vdd33 0 inpi loopi_y on on_b loopi_x wakei limi ambrel_opamp
vloopi   loopi_y loopi_x  dc 0
iloopi   0       loopi_x  dc 0 ac 1
rloadi   loopi_x mid      100k
cloadi   loopi_x 0        10p

.include measure/stage_probes.ngs
.include measure/loop_gain.ngs
.include measure/margin.ngs
.control
let amplifier = mag(v(loopv_x) / (v(inpv) - v(loopv_y)))
meas ac gain_10k find amplifier at=10k
let gbw_mhz = gain_10k * 10e3 / 1e6
let ugf_mhz = loop_ugf / 1e6
print gbw_mhz ugf_mhz
echo "pm_deg = $&loop_pm"
.endc
.end

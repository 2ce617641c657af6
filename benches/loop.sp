* Ambrel loop bench
* ----------------------------------------------------------------------------
* loop.sp         return ratio of the driver's loop, both gains
* ----------------------------------------------------------------------------

.include ../spice/ambrel_opamp.spice
.include ../spice/ambrel_ladder.spice
.include ../spice/ambrel_ls.spice
.param vdd=3.3 vdd12=1.2 gsel=0

* ----------------------------------------------------------------------------
* supplies, pins and sources
* ----------------------------------------------------------------------------
vsupply  vdd33   0        {vdd}
vcore    vdd12   0        {vdd12}
ven      en_in   0        {vdd12}
rensrc   en_in   en       1k
cenpin   en      0        20f
vgain    g40_in  0        {gsel*vdd12}
rg40src  g40_in  g40      1k
cg40pin  g40     0        20f
vmid     mid     0        {vdd/2}

* The top cell's instances are repeated here, with the probe between the
* amplifier's output (x) and the ladder and load (y).
xshiften   vdd12 vdd33 0 en  on   on_b    ambrel_ls
xshiftg40  vdd12 vdd33 0 g40 high high_b  ambrel_ls

* ----------------------------------------------------------------------------
* copy V, voltage injection
* ----------------------------------------------------------------------------
rrefv    mid     refv     10k
rcmsv    mid     cmsv     10k
xampv    vdd33 0 refv sumv on on_b loopv_x wakev limv     ambrel_opamp
xladv    cmsv sumv loopv_y high high_b wakev vdd33 0  ambrel_ladder
vloopv   loopv_y loopv_x  dc 0 ac 1
rloadv   loopv_y mid      100k
cloadv   loopv_y 0        10p

* ----------------------------------------------------------------------------
* copy I, current injection
* ----------------------------------------------------------------------------
rrefi    mid     refi     10k
rcmsi    mid     cmsi     10k
xampi    vdd33 0 refi sumi on on_b loopi_x wakei limi     ambrel_opamp
xladi    cmsi sumi loopi_y high high_b wakei vdd33 0  ambrel_ladder
vloopi   loopi_y loopi_x  dc 0
iloopi   0       loopi_x  dc 0 ac 1
rloadi   loopi_y mid      100k
cloadi   loopi_y 0        10p

* ----------------------------------------------------------------------------
* gain -10, then gain -40
* ----------------------------------------------------------------------------
.control
op
print v(loopv_x) v(sumv) v(high) v(on)
.endc
.include measure/loop_gain.ngs
.include measure/margin.ngs
.control
let amplifier = mag(v(loopv_x) / (v(refv) - v(sumv)))
meas ac gain_10k find amplifier at=10k
let gbw = gain_10k * 10e3 / 1e6
set gbw_mhz = "$&gbw"
set pm_g10 = "$&loop_pm"
set ugf_g10 = "$&loop_ugf"
alterparam gsel=1
reset
op
print v(loopv_x) v(sumv) v(high) v(on)
.endc
.include measure/loop_gain.ngs
.include measure/margin.ngs
.control
echo "gbw_mhz = $gbw_mhz"
echo "pm_g10_deg = $pm_g10"
echo "ugf_g10_hz = $ugf_g10"
echo "pm_g40_deg = $&loop_pm"
echo "ugf_g40_hz = $&loop_ugf"

* curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata loop_g40.txt loop_db loop_ph
.endc
.end

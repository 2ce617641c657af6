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

* ----------------------------------------------------------------------------
* stage probes, each stage alone between sources
* ----------------------------------------------------------------------------
* They read only nets between cells, which stay the same when the cells are
* drawn and extracted. Stage 1 drives a source on D2 with INN at mid-rail:
* its transconductance falls from gm1 to gm1/2 through the mirror's
* pole-zero pair and reads 0.79 of its low-frequency value at the pole.
* Stage 2 is driven from a source on D2 into a source on OUT: the current
* into OUT gives gm6, the real part of D2's admittance far above the Cc
* corner gives 1/Rz, and its imaginary part below it gives the capacitance
* that sets GBW with gm1. Each D2 source is first set where its stage
* passes no current, as the closed loop would set it.
xbiasp   vdd33 0 on on_b pb1p pb2p nbp wakep  ambrel_bias
xs1p     vdd33 0 inpp mid pb1p d2p1           ambrel_stage1
vinpp    mid     inpp     dc 0 ac 1
vd2p1    d2p1    0        0.8
xs2p     vdd33 0 d2p2 pb2p on_b outp          ambrel_stage2
vd2p2    d2p2    0        0.7 ac 1
voutp    outp    mid      0

.control
dc vd2p1 0.5 1.1 0.002
meas dc d2_stage1 when i(vd2p1)=0
set d2_stage1 = "$&d2_stage1"
dc vd2p2 0.5 1.1 0.002
meas dc d2_stage2 when i(voutp)=0
set d2_stage2 = "$&d2_stage2"
alter vd2p1 dc = $d2_stage1
alter vd2p2 dc = $d2_stage2
op
print v(loopv_x) v(d2p1) v(d2p2) i(voutp)
.endc
.include measure/loop_gain.ngs
.include measure/margin.ngs
.control
let amplifier = mag(v(loopv_x) / (v(inpv) - v(loopv_y)))
meas ac gain_10k find amplifier at=10k
let gbw_mhz = gain_10k * 10e3 / 1e6
let ugf_mhz = loop_ugf / 1e6

* stage 1
let stage1_gm = mag(i(vd2p1))
meas ac gm1 find stage1_gm at=1k
let mirror_share = stage1_gm / gm1
meas ac mirror_pole when mirror_share=0.7906

* stage 2
let stage2_gm = mag(i(voutp))
meas ac gm6 find stage2_gm at=10k
let d2_admittance = -i(vd2p2)
let d2_conductance = real(d2_admittance)
let d2_capacitance = imag(d2_admittance) / (2 * pi * frequency)
meas ac rz_conductance find d2_conductance at=100meg
meas ac cc_pf find d2_capacitance at=10k

let gm1_us = gm1 * 1e6
let gm6_us = gm6 * 1e6
let rz_ohm = 1 / rz_conductance
let rz_gm6 = rz_ohm * gm6
let cc_pf = cc_pf * 1e12
let mirror_pole_mhz = mirror_pole / 1e6
let mirror_pole_gbw = mirror_pole / (gm1 / (2 * pi * cc_pf * 1e-12))
let mirror_pole_per_gm1 = mirror_pole_mhz / (gm1 * 1e3)
print gm1_us gm6_us gbw_mhz ugf_mhz cc_pf mirror_pole_mhz mirror_pole_gbw mirror_pole_per_gm1 rz_ohm rz_gm6
echo "pm_deg = $&loop_pm"
.endc
.end

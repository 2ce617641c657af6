* Ambrel right-leg loop bench
* ----------------------------------------------------------------------------
* rld.sp          driver in its right-leg loop, body 22 pF and 220 pF
* ----------------------------------------------------------------------------

.include ../spice/ambrel.spice
.param vdd=3.3 vdd12=1.2

* ----------------------------------------------------------------------------
* supplies and pins
* ----------------------------------------------------------------------------
vsupply  vdd33   0        {vdd}
vcore    vdd12   0        {vdd12}
ven      en_in   0        {vdd12}
rensrc   en_in   en       1k
cenpin   en      0        20f
rlowsrc  0       g40_low  1k
rhighsrc en_in   g40_high 1k
vmid     mid     0        {vdd/2}

* ----------------------------------------------------------------------------
* copies A and B, loop broken at the front end's buffer, gain -10 and -40
* ----------------------------------------------------------------------------
* The front end is outside the IP and is modelled as a unity buffer from the
* body to CMS's 10 kOhm source. Its input draws no current, so a voltage
* injection there gives the return ratio exactly. Each gain has its own
* copy, so one operating point serves every case and no latch is flipped
* in a DC search.
rrefa    mid     refa     10k
xduta    cmsa refa outa en g40_low loffa vdd33 vdd12 0  ambrel
cloffa   loffa   0        20f
ccablea  outa    0        10p
releca   outa    bodya    51k
celeca   outa    bodya    47n
cbodya   bodya   0        22p
vinja    bufina  bodya    dc 0 ac 1
ebufa    bufa    0        bufina 0 1
rcmsa    bufa    cmsa     10k

* Copy B also carries a series resistor at OUT and a pole in the front end,
* both negligible until the last AC runs alter them.
rrefb    mid     refb     10k
xdutb    cmsb refb outb en g40_high loffb vdd33 vdd12 0  ambrel
cloffb   loffb   0        20f
ccableb  outb    0        10p
rseriesb outb    elecb    1m
relecb   elecb   bodyb    51k
celecb   elecb   bodyb    47n
cbodyb   bodyb   0        22p
vinjb    bufinb  bodyb    dc 0 ac 1
ebufb    bufb    0        bufinb 0 1
rpoleb   bufb    poleb    1m
cpoleb   poleb   0        1p
epoleb   polebx  0        poleb 0 1
rcmsb    polebx  cmsb     10k
ikick    0       bodyb    pulse(0 1u 10u 1n 1n 1u 1)

* ----------------------------------------------------------------------------
* copy M, mains on the body at gain -40, loop closed
* ----------------------------------------------------------------------------
vmains   mains   0        dc 0 ac 1
rrefm    mid     refm     10k
xdutm    cmsm refm outm en g40_high loffm vdd33 vdd12 0  ambrel
cloffm   loffm   0        20f
ccablem  outm    0        10p
relecm   outm    bodym    51k
celecm   outm    bodym    47n
cbodym   bodym   0        22p
cmainsm  mains   bodym    2p
ebufm    bufm    0        bodym 0 1
rcmsm    bufm    cmsm     10k

* passive electrode held at mid-rail, for comparison
relecp   mid     bodyp    51k
celecp   mid     bodyp    47n
cbodyp   bodyp   0        22p
cmainsp  mains   bodyp    2p

* ----------------------------------------------------------------------------
* copies V and I, amplifier as a follower into 230 pF
* ----------------------------------------------------------------------------
rrefv    mid     inpv     10k
xampv    vdd33 0 inpv loopv_y en_on en_off loopv_x wakev limv ambrel_opamp
vloopv   loopv_y loopv_x  dc 0 ac 1
rloadv   loopv_x mid      100k
cloadv   loopv_x 0        230p
rrefi    mid     inpi     10k
xampi    vdd33 0 inpi loopi_y en_on en_off loopi_x wakei limi ambrel_opamp
vloopi   loopi_y loopi_x  dc 0
iloopi   0       loopi_x  dc 0 ac 1
rloadi   loopi_x mid      100k
cloadi   loopi_x 0        230p
venon    en_on   0        {vdd}
venoff   en_off  0        0

* ----------------------------------------------------------------------------
* follower, then both gains with 22 pF of body
* ----------------------------------------------------------------------------
* Five drivers share this circuit, and each of its six analyses starts
* from its own transient from zero. With the configuration's 100 ns step
* the fourth start stopped at fast_hot with NaN in the kit's MOS model, and
* with 70 ns at typ (failures, note 27), so this bench steps at 50 ns.
.control
optran 0 0 0 50n 300u 0
op
print v(outa) v(bodya) v(xduta.sum) v(xduta.wake) v(xduta.high)
print v(outb) v(bodyb) v(xdutb.sum) v(xdutb.wake) v(xdutb.high) v(loopv_x)

* The operating point can land with WAKE high on some netlists, which would
* judge the -40 copies at -10, so the copies with WAKE high are counted.
let wake_high_copies = (v(xduta.wake) gt v(vdd33) / 2) + (v(xdutb.wake) gt v(vdd33) / 2) + (v(xdutm.wake) gt v(vdd33) / 2)
print wake_high_copies
.endc
.include measure/loop_gain.ngs
.include measure/margin.ngs
.control
set follower_pm = "$&loop_pm"
set follower_ugf = "$&loop_ugf"
let loop_t = -v(bodya) / v(bufina)
.endc
.include measure/margin.ngs
.control
set pm_g10_22p = "$&loop_pm"
set ugf_g10_22p = "$&loop_ugf"
let loop_t = -v(bodyb) / v(bufinb)
.endc
.include measure/margin.ngs
.control
set pm_g40_22p = "$&loop_pm"
set ugf_g40_22p = "$&loop_ugf"
.endc

* ----------------------------------------------------------------------------
* both gains with 220 pF, mains reduction at 50 Hz
* ----------------------------------------------------------------------------
* Capacitors leave the operating point as it is.
.control
alter cbodya c = 220p
alter cbodyb c = 220p
alter cbodym c = 220p
alter cbodyp c = 220p
ac dec 40 10 1g
let reduction = db(v(bodyp) / v(bodym))
meas ac cm50_db find reduction at=50

* curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata rld_reduction.txt reduction

let loop_t = -v(bodya) / v(bufina)
.endc
.include measure/margin.ngs
.control
set pm_g10_220p = "$&loop_pm"
set ugf_g10_220p = "$&loop_ugf"
let loop_t = -v(bodyb) / v(bufinb)
.endc
.include measure/margin.ngs
.control
set pm_g40_220p = "$&loop_pm"
set ugf_g40_220p = "$&loop_ugf"
.endc

* ----------------------------------------------------------------------------
* gain -40 with 220 pF: 150 ohm in series at OUT, then a front end whose
* common-mode path has a pole at 5 MHz
* ----------------------------------------------------------------------------
* Neither is judged by a row. They bound the application that the rows
* cover, because an outside pole below a few MHz eats the loop's margin.
.control
alter rseriesb = 150
ac dec 40 10 1g
let loop_t = -v(bodyb) / v(bufinb)
.endc
.include measure/margin.ngs
.control
set pm_series150 = "$&loop_pm"
alter rseriesb = 1m
alter rpoleb = 31.83k
ac dec 40 10 1g
let loop_t = -v(bodyb) / v(bufinb)
.endc
.include measure/margin.ngs
.control
set pm_frontend5meg = "$&loop_pm"
alter rpoleb = 1m
.endc

* ----------------------------------------------------------------------------
* kick into the body, gain -40 with 220 pF
* ----------------------------------------------------------------------------
* 1 pC moves the body by about 20 uV. A stable loop leaves well under 1 mVpp
* at OUT after 150 us, while an unstable one grows into a limit cycle.
.control
tran 20n 200u 0 50n
meas tran ring_pp pp v(outb) from=150u to=200u
meas tran kick_pp pp v(outb) from=10u to=50u
let ring_mvpp = ring_pp * 1000
let kick_mvpp = kick_pp * 1000
echo "follower_pm_deg = $follower_pm"
echo "follower_ugf_hz = $follower_ugf"
echo "pm_g10_22p_deg = $pm_g10_22p"
echo "pm_g10_220p_deg = $pm_g10_220p"
echo "pm_g40_22p_deg = $pm_g40_22p"
echo "pm_g40_220p_deg = $pm_g40_220p"
echo "ugf_g10_22p_hz = $ugf_g10_22p"
echo "ugf_g10_220p_hz = $ugf_g10_220p"
echo "ugf_g40_22p_hz = $ugf_g40_22p"
echo "ugf_g40_220p_hz = $ugf_g40_220p"
echo "pm_series150_deg = $pm_series150"
echo "pm_frontend5meg_deg = $pm_frontend5meg"
compose margins values $pm_g10_22p $pm_g10_220p $pm_g40_22p $pm_g40_220p
let pm_worst_deg = vecmin(margins)
print pm_worst_deg ring_mvpp kick_mvpp
.endc
.end

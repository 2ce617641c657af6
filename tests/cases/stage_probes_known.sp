* Ambrel measurement case
* ----------------------------------------------------------------------------
* stage_probes_known.sp     stage probes on ideal stand-in stages
* ----------------------------------------------------------------------------
* expect gm1_us               100      1
* expect mirror_pole_mhz      1.5915   0.01
* expect gm6_us               2500     10
* expect rz_ohm               400      2
* expect rz_gm6               1.0      0.01
* expect cc_pf                51       0.3
* expect mirror_pole_per_gm1  15.915   0.1
* Stage 1 passes gm1/2 of its input straight to D2 and gm1/2 through a
* mirror of 50 uS against 5 pF, a pole at 1.5915 MHz. Stage 2 has gm6 of
* 2.5 mS, Rz of 400 ohm in series with 50 pF and 1 pF at D2. D2 balances at
* 0.8 V in stage 1 and at 0.7 V in stage 2.

.subckt ambrel_bias VDD33 VSS EN EN_B PB1 PB2 NB WAKE
rpb1  pb1   vdd33  1k
rpb2  pb2   vdd33  1k
rnb   nb    vss    1k
rwake wake  vss    1k
.ends

.subckt ambrel_stage1 VDD33 VSS INP INN PB1 D2
gdirect 0    d2   inp inn 50u
gmirror 0    mir  inp inn 50u
rmirror mir  0    20k
cmirror mir  0    5p
gout    0    d2   mir 0   50u
rout    d2   bal  10meg
vbal    bal  0    0.8
.ends

.subckt ambrel_stage2 VDD33 VSS D2 PB2 EN_B OUT
g6    out   0     d2  bal  2.5m
vbal  bal   0     0.7
rz    d2    cz    400
cc    cz    out   50p
cg    d2    0     1p
.ends

vsupply  vdd33   0        3.3
vmid     mid     0        1.65
von      on      0        3.3
voff     on_b    0        0

.include ../../benches/measure/stage_probes.ngs
.end

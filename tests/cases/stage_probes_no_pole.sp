* Ambrel measurement case
* ----------------------------------------------------------------------------
* stage_probes_no_pole.sp   stage 1 without a mirror pole
* ----------------------------------------------------------------------------
* expect-error
* Stage 1 passes its whole gm1 straight to D2, so its transconductance never
* falls to 0.79 of its low-frequency value and the pole's measure must fail.

.subckt ambrel_bias VDD33 VSS EN EN_B PB1 PB2 NB WAKE
rpb1  pb1   vdd33  1k
rpb2  pb2   vdd33  1k
rnb   nb    vss    1k
rwake wake  vss    1k
.ends

.subckt ambrel_stage1 VDD33 VSS INP INN PB1 D2
gdirect 0    d2   inp inn 100u
gmirror 0    mir  inp inn 50u
rmirror mir  0    20k
cmirror mir  0    5p
gout    0    d2   mir 0   0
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

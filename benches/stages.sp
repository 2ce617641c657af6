* Ambrel stage probe bench
* ----------------------------------------------------------------------------
* stages.sp       stage 1 and stage 2 alone between sources
* ----------------------------------------------------------------------------

.include ../spice/ambrel_bias.spice
.include ../spice/ambrel_stage1.spice
.include ../spice/ambrel_stage2.spice
.include ../spice/ambrel_ls.spice
.param vdd=3.3 vdd12=1.2

vsupply  vdd33   0        {vdd}
vcore    vdd12   0        {vdd12}
ven      en_in   0        {vdd12}
rensrc   en_in   en       1k
cenpin   en      0        20f
xshift   vdd12 vdd33 0 en on on_b  ambrel_ls
vmid     mid     0        {vdd/2}

.include measure/stage_probes.ngs
.end

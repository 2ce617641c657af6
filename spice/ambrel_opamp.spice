* ----------------------------------------------------------------------------
* ambrel_opamp.spice    two-stage amplifier with its own bias
* ----------------------------------------------------------------------------

.include ambrel_bias.spice
.include ambrel_stage1.spice
.include ambrel_stage2.spice
.include ambrel_limit.spice

.subckt ambrel_opamp VDD33 VSS INP INN EN EN_B OUT WAKE LIM
XBIAS    VDD33 VSS EN EN_B PB1 PB2 NB WAKE  ambrel_bias
XSTAGE1  VDD33 VSS INP INN PB1 D2            ambrel_stage1
XSTAGE2  VDD33 VSS D2 PB2 EN_B OUT           ambrel_stage2
XLIMIT   VDD33 VSS EN_B D2 PB2 OUT LIM        ambrel_limit
.ends ambrel_opamp

* ----------------------------------------------------------------------------
* ambrel.spice    right-leg driver, top level
* ----------------------------------------------------------------------------

.include ambrel_opamp.spice
.include ambrel_ladder.spice
.include ambrel_ls.spice
.include ambrel_loff.spice

.subckt ambrel CMS REF OUT EN G40 LOFF VDD33 VDD12 VSS

* pins to 3.3 V
XSHIFTEN   VDD12 VDD33 VSS EN  ON   ON_B    ambrel_ls
XSHIFTG40  VDD12 VDD33 VSS G40 HIGH HIGH_B  ambrel_ls

* amplifier and ladder
XAMP       VDD33 VSS REF SUM ON ON_B OUT WAKE LIM     ambrel_opamp
XLADDER    CMS SUM OUT HIGH HIGH_B WAKE VDD33 VSS ambrel_ladder

* lead-off flag
XLOFF      VDD33 VDD12 VSS LIM WAKE ON_B LOFF        ambrel_loff

.ends ambrel

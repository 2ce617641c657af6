* Ambrel noise bench
* ----------------------------------------------------------------------------
* noise.sp        input-referred noise at -40, 0.5 to 150 Hz
* ----------------------------------------------------------------------------

.include ../spice/ambrel.spice
.param vdd=3.3 vdd12=1.2

vsupply  vdd33   0        {vdd}
vcore    vdd12   0        {vdd12}
ven      en_in   0        {vdd12}
rensrc   en_in   en       1k
cenpin   en      0        20f
vgain    g40_in  0        {vdd12}
rg40src  g40_in  g40      1k
cg40pin  g40     0        20f
vmid     mid     0        {vdd/2}
vcms     cms_in  0        {vdd/2} ac 1
rcmssrc  cms_in  cms      10k
rrefsrc  mid     ref      10k

xdut     cms ref out en g40 loff vdd33 vdd12 0  ambrel
cloff    loff    0        20f
rload    out     mid      100k
cload    out     0        10p

* lone rhigh, one Rin string, for the resistor noise check
xrcheck  rcheck  0  0  rhigh w=1u l=243.42u
icheck   0       rcheck   dc 1u ac 1
btemp    kelvin  0        v = temper + 273.15
rtemp    kelvin  0        1meg

.control
op
print v(out) v(xdut.sum)
let rcheck_ohm = v(rcheck) / 1u
let kelvin = v(kelvin)
set rcheck_ohm = "$&rcheck_ohm"
set kelvin = "$&kelvin"

noise v(out) vcms dec 20 0.5 150
let vn_uvrms = inoise_total * 1e6
print vn_uvrms

* curve for the datasheet
* The density is in the spectrum plot, made just before the total's.
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt inoise_spectrum
setplot next

* resistor noise check
* With no current the rhigh makes thermal noise alone, so its density over
* 1 kHz to 10 kHz must be 4kTR. A silent model would read near 0.
alter icheck dc = 0
noise v(rcheck) icheck dec 1 1k 10k
let rhigh_noise_ratio = onoise_total^2 / (9e3 * 4 * 1.380649e-23 * $kelvin * $rcheck_ohm)
print rhigh_noise_ratio
.endc
.end

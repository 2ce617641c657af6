* Ambrel deglitch bench
* ----------------------------------------------------------------------------
* deglitch.sp     lead-off flag deglitch, gating and power-up
* ----------------------------------------------------------------------------

.include ../spice/ambrel_ls.spice
.include ../spice/ambrel_loff.spice
.param vdd=3.3 vdd12=1.2

* ----------------------------------------------------------------------------
* supplies
* ----------------------------------------------------------------------------
* VDD12 comes up first, VDD33 stays at 0 for 1 ms and then ramps in 10 us.
* The cell's own supply currents are read through the two zero-volt sources.
vsupply  vdd33    0         pwl(0 0 1.02m 0 1.03m {vdd})
vcore    vdd12    0         pwl(0 0 10u 0 20u {vdd12})
vsense33 vdd33    vdd33_dut 0
vsense12 vdd12    vdd12_dut 0

* ----------------------------------------------------------------------------
* pins
* ----------------------------------------------------------------------------
* Each source in a chain adds one event, on the schedule below. LIM's driver
* inverts, so its chain steps down while LIM is high.
*
*   time, ms   event
*   0          VDD12 ramps, VDD33 held at 0, LIM high, EN low
*   1.02       VDD33 ramps in 10 us
*   1.08       LIM falls
*   1.1        EN rises
*   1.2        LIM high for 200 us
*   1.6        LIM high for 5 us
*   1.7        ten such pulses, 10 us apart
*   2.0        LIM high for 200 us, low for 90 us, high for 200 us
*   2.6        EN low for 300 us, LIM high for 200 us of it
*   3.0        WAKE high for 300 us, LIM high for 200 us of it
*   3.4        LIM high for 350 us, WAKE high at 3.5 and EN low at 3.65 for 50 us
vlim0    lim0     0       {vdd}
vlim1    lim1     lim0    pulse({-vdd} 0 1.08m 1n 1n 10 1)
vlim2    lim2     lim1    pulse(0 {-vdd} 1.2m  1n 1n 200u 1)
vlim3    lim3     lim2    pulse(0 {-vdd} 1.6m  1n 1n 5u   1)
vlim4    lim4     lim3    pulse(0 {-vdd} 1.7m  1n 1n 5u   10u  10)
vlim5    lim5     lim4    pulse(0 {-vdd} 2.0m  1n 1n 200u 290u 2)
vlim6    lim6     lim5    pulse(0 {-vdd} 2.65m 1n 1n 200u 1)
vlim7    lim7     lim6    pulse(0 {-vdd} 3.05m 1n 1n 200u 1)
vlim8    lim_in   lim7    pulse(0 {-vdd} 3.4m  1n 1n 350u 1)
rlimsrc  lim_in   lim_g   1k

* EN_B comes from the enable shifter, so it follows the VDD33 ramp while EN
* is low.
ven1     en1      0       pulse(0 {vdd12} 1.1m 1n 1n 10 1)
ven2     en2      en1     pulse(0 {-vdd12} 2.6m  1n 1n 300u 1)
ven3     en_in    en2     pulse(0 {-vdd12} 3.65m 1n 1n 50u  1)
rensrc   en_in    en      1k
cenpin   en      0        20f
xshift   vdd12 vdd33 0 en on en_b  ambrel_ls

vwake1   wake1    0       pulse(0 {vdd} 3.0m  1n 1n 300u 1)
vwake2   wake_in  wake1   pulse(0 {vdd} 3.5m  1n 1n 50u  1)
rwakesrc wake_in  wake    1k

* LIM driver, a weak inverter near 1 uA
xlimp    lim      lim_g     vdd33  vdd33  sg13_hv_pmos w=0.3u l=20u
xlimn    lim      lim_g     0      0      sg13_hv_nmos w=0.3u l=60u

* ----------------------------------------------------------------------------
* cell and load
* ----------------------------------------------------------------------------
xdut     vdd33_dut vdd12_dut 0 lim wake en_b loff  ambrel_loff

* one core gate and its wire
xcorep   core     loff      vdd12  vdd12  sg13_lv_pmos w=0.3u  l=0.13u
xcoren   core     loff      0      0      sg13_lv_nmos w=0.15u l=0.13u
cwire    loff     0         20f
ccore    core     0         2f

.save v(vdd33) v(vdd12) v(lim) v(wake) v(loff) i(vsense33) i(vsense12)

* Gear integration, because trapezoidal steps leave LOFF's stiff node ringing
* by several mV for a hundred us after each edge.
.option method=gear
.tran 10n 3.8m 0 0.2u

.control
run
meas tran vdd12_final avg v(vdd12) from=3m to=3.5m
let loff_share = 100 * v(loff) / vdd12_final
let loff_mid = v(loff) - vdd12_final / 2
let lim_share = v(lim) / (v(vdd33) + 1e-6)
let wake_share = v(wake) / (v(vdd33) + 1e-6)

* power-up
meas tran absent_max max loff_share from=0 to=1.02m
meas tran ramp_max max loff_share from=1.02m to=1.1m
let power_absent_max_pct = absent_max
let power_max_pct = ramp_max
print power_max_pct power_absent_max_pct

* deglitch
meas tran lim_rise when lim_share=0.5 rise=1 from=1.19m to=1.4m
meas tran loff_rise when loff_mid=0 rise=1 from=1.19m to=1.4m
meas tran lim_fall when lim_share=0.5 fall=1 from=1.39m to=1.6m
meas tran loff_fall when loff_mid=0 fall=1 from=1.39m to=1.6m
let deglitch_rise_us = (loff_rise - lim_rise) * 1e6
let deglitch_fall_us = (loff_fall - lim_fall) * 1e6
print deglitch_rise_us deglitch_fall_us

* short pulse and train
meas tran pulse_max max loff_share from=1.59m to=1.7m
meas tran train_max max loff_share from=1.7m to=1.95m
let short_pulse_max_pct = pulse_max
let train_max_pct = train_max
print short_pulse_max_pct train_max_pct

* mains zero crossing
* LIM drops for 90 us, twice in each 20 ms period.
meas tran gap_fall when loff_mid=0 fall=1 from=2.19m to=2.29m
meas tran gap_rise when loff_mid=0 rise=1 from=2.29m to=2.49m
let gap_low_us = (gap_rise - gap_fall) * 1e6
let mains_high_pct = 100 * (1 - 2 * gap_low_us / 20e3)
print gap_low_us mains_high_pct

* gated
meas tran disabled_max max loff_share from=2.6m to=2.9m
meas tran wake_max max loff_share from=3.0m to=3.3m
let disabled_max_pct = disabled_max
let wake_max_pct = wake_max
print disabled_max_pct wake_max_pct

* gating a raised flag
* WAKE and then EN_B pulse high for 50 us while LIM stays high. LOFF is read
* from 100 ns after each edge, and returns one deglitch time after WAKE.
meas tran flag_before max loff_share from=3.45m to=3.5m
meas tran wake_flagged max loff_share from=3.5001m to=3.55m
meas tran wake_release when wake_share=0.5 fall=1 from=3.54m to=3.6m
meas tran flag_again when loff_mid=0 rise=1 from=3.54m to=3.65m
meas tran disabled_flagged max loff_share from=3.6501m to=3.7m
let flag_before_pct = flag_before
let wake_flagged_max_pct = wake_flagged
let wake_release_us = (flag_again - wake_release) * 1e6
let disabled_flagged_max_pct = disabled_flagged
print flag_before_pct wake_flagged_max_pct wake_release_us disabled_flagged_max_pct

* steady currents of the cell
let idd12 = i(vsense12)
let idd33 = i(vsense33)
meas tran idd12_high avg idd12 from=1.35m to=1.4m
meas tran idd12_low avg idd12 from=1.55m to=1.6m
meas tran idd33_high avg idd33 from=1.35m to=1.4m
meas tran idd33_low avg idd33 from=1.55m to=1.6m
let idd12_high_na = idd12_high * 1e9
let idd12_low_na = idd12_low * 1e9
let idd33_high_na = idd33_high * 1e9
let idd33_low_na = idd33_low * 1e9
print idd12_high_na idd12_low_na idd33_high_na idd33_low_na
.endc
.end

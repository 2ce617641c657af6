.. Written by doc/characteristics.py from values.csv of a sign-off run of
.. signoff/ambrel.toml: ambrel_bias, ambrel_stage1, ambrel_stage2 drawn and extracted, other cells schematic.

==========================  ================  =========  =========  =========  ======
Row                         Limit             typ        slow_cold  fast_hot   Unit
==========================  ================  =========  =========  =========  ======
function_typ                min -42, max -38  -40.38                           V/V
function                    min -42, max -38  -40.38     -41.54     -38.36     V/V
gain_error_g10              max 5             1.292      4.201      4.049      %
gain_error_g40              max 5             1.252      4.169      4.159      %
pm_follower                 min 55            75.13      78.73      68.5       deg
pm_loop_g10                 min 55            80.91      81.94      79.2       deg
pm_loop_g40                 min 55            84.23      84.71      83.46      deg
psrr_1k                     min 60            105.1      100.2      114.1      dB
ripple_20meg                max 10            2.138      2.285      1.957      mVpp
noise                       max 3             1.583      1.517      1.669      uV rms
startup                     max 50            23.11      31.77      13.53      us
supply_current              max 300           231.3                            uA
bias_startup                max 20            6.905      10.13      5.434      us
bias_on                     min 1             2.379      1.386      4.642      uA
model_settling              max 15            3.384      2.996      4.227      %
psrr_1meg (stretch)         min 35            37.9       35.22      39.69      dB
disabled_current (stretch)  max 100           1.008      0.3012     4.629      nA
power_up_en                 max 10            0.01131    0.01088    0.005047   %
power_up_en_b               min 90            99.83      99.92      99.91      %
startup_steady              max 50            12.43      19.13      6.89       us
startup_mismatch            min 0.9           0.9667
rld_margin                  min 45            58.87      63.84      50.88      deg
rld_follower                min 45            62.91      67.61      54.9       deg
rld_wake_low                max 0             0          0          0
rld_ring                    max 1             0.1292     0.1177     0.1406     mVpp
limit_current               max 50            32.96      27.18      43.43      uA
limit_floor                 min 20            28.57      22.9       38.33      uA
limit_recovery              max 200           63.97      100.6      36.85      us
limit_flag                  min 4             4          4          4
limit_linear                max 10            8.7e-08    4.53e-09   6.477e-06  %
limit_reference             max 20            0          0          0          us
loff_false                  max 50            1.757e-06  9.041e-07  1.091e-05  %
loff_off                    min 0.8           0.9753     0.9795     0.9705
loff_back                   max 20            0.03537    0.04881    0.02299    ms
loff_power                  max 10            0.002789   0.001119   0.002478   %
loff_disabled               max 10            0.005285   0.003531   0.00553    %
loff_deglitch               min 5, max 50     16.13      24.66      9.382      us
loff_pulse                  max 10            3.606e-06  2.163e-06  1.263e-05  %
rules_lub_bias              max 0             0          0          0
rules_lub_stage1            max 0             0          0          0
rules_lub_stage2            max 0             0          0          0
rules_spacing_bias          max 0             0          0          0
rules_spacing_stage1        max 0             0          0          0
rules_spacing_stage2        max 0             0          0          0
model_gain                  min -42, max -38  -40.35     -41.49     -38.35     V/V
rhigh_noise                 min 0.9, max 1.1  1          1          1
==========================  ================  =========  =========  =========  ======

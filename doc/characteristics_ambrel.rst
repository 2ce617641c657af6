.. Written by doc/characteristics.py from values.csv of a sign-off run of
.. signoff/ambrel.toml: ambrel_bias, ambrel_stage1, ambrel_stage2 drawn and extracted, other cells schematic.

==========================  ================  =========  =========  =========  ======
Row                         Limit             typ        slow_cold  fast_hot   Unit
==========================  ================  =========  =========  =========  ======
function_typ                min -42, max -38  -40.38                           V/V
function                    min -42, max -38  -40.38     -41.55     -38.36     V/V
gain_error_g10              max 5             1.329      4.24       4.051      %
gain_error_g40              max 5             1.174      4.092      4.225      %
pm_follower                 min 55            75.14      78.74      68.52      deg
pm_loop_g10                 min 55            80.92      81.94      79.2       deg
pm_loop_g40                 min 55            84.23      84.71      83.46      deg
psrr_1k                     min 60            105.6      100.3      114.4      dB
ripple_20meg                max 10            2.124      2.272      1.944      mVpp
noise                       max 3             1.583      1.517      1.669      uV rms
startup                     max 50            22.83      33.07      15.29      us
supply_current              max 300           217.9                            uA
bias_startup                max 20            6.905      10.13      5.434      us
bias_on                     min 1             2.379      1.386      4.642      uA
model_settling              max 15            3.384      2.892      4.227      %
psrr_1meg (stretch)         min 35            38.12      35.5       39.84      dB
disabled_current (stretch)  max 100           0.941      0.2758     4.261      nA
power_up_en                 max 10            0.004696   0.02359    0.002604   %
power_up_en_b               min 90            99.88      99.8       99.92      %
startup_steady              max 50            16.62      25.27      10.04      us
startup_mismatch            min 0.9           0.9667
rld_margin                  min 45            58.93      63.89      50.96      deg
rld_follower                min 45            62.99      67.67      54.99      deg
rld_wake_low                max 0             0          0          0
rld_ring                    max 1             0.0004045  0.0004049  0.0004039  mVpp
rules_lub_bias              max 0             0          0          0
rules_lub_stage1            max 0             0          0          0
rules_lub_stage2            max 0             0          0          0
rules_spacing_bias          max 0             0          0          0
rules_spacing_stage1        max 0             0          0          0
rules_spacing_stage2        max 0             0          0          0
model_gain                  min -42, max -38  -40.35     -41.49     -38.35     V/V
rhigh_noise                 min 0.9, max 1.1  1          1          1
==========================  ================  =========  =========  =========  ======

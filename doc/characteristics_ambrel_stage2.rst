.. Written by doc/characteristics.py from values.csv of a sign-off run of
.. signoff/ambrel_stage2.toml: ambrel_stage2 drawn and extracted, other cells schematic.

======  ================  =====  =========  ========  ====
Row     Limit             typ    slow_cold  fast_hot  Unit
======  ================  =====  =========  ========  ====
rz_gm6  min 0.7, max 1.5  1.011  1.04       0.9421
======  ================  =====  =========  ========  ====

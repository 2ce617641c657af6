.. Written by doc/characteristics.py from values.csv of a sign-off run of
.. signoff/ambrel_stage1.toml: ambrel_stage1 drawn and extracted, other cells schematic.

===========  ========  =====  =========  ========  ======
Row          Limit     typ    slow_cold  fast_hot  Unit
===========  ========  =====  =========  ========  ======
mirror_pole  min 10.3  12.44  13.29      11.14     MHz/mS
===========  ========  =====  =========  ========  ======

.. Written by doc/characteristics.py from values.csv of a sign-off run of
.. signoff/ambrel_bias.toml: ambrel_bias drawn and extracted, other cells schematic.

=================  ======  =====  =========  ========  ====
Row                Limit   typ    slow_cold  fast_hot  Unit
=================  ======  =====  =========  ========  ====
bias_cell_startup  max 20  6.891  10.13      5.432     us
=================  ======  =====  =========  ========  ====

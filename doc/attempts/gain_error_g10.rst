.. ---------------------------------------------------------------------------
.. gain_error_g10.rst    attempts at the gain error at -10
.. ---------------------------------------------------------------------------

The row asks a gain error of at most 5 % at -10, untrimmed, under mismatch.

1 Ladder of the landed circuit
==============================

R1 as one string of four segments and Rin as four strings. After the
right-leg redesign ``signoff run`` read 5.09 % at slow_cold, sample 8.
Over 40 samples the error at -10 had a mean of 4.19 % and a sigma of
0.33 % at slow_cold, and -3.73 % at fast_hot, so a 3-sigma part sat near
5.2 %. The mismatch of R1 and Rin set it.

2 Met
=====

R1 as two strings of eight segments and Rin as eight strings of two, with
the segments 0.23 % shorter to centre the error. ``make mismatch`` reads a
mean of 4.01 %, a sigma of 0.13 % and a worst of 4.41 % over 100 samples at
slow_cold.

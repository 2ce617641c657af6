* Ambrel measurement case
* ----------------------------------------------------------------------------
* return_two_pole.sp        voltage injection at a high-impedance input
* ----------------------------------------------------------------------------
* expect loop_ugf     78.62e3  0.8e3
* expect loop_pm      52.56    0.3
* expect loop_a0_db   40.00    0.05
* Return ratio 100 with poles at 1 kHz and 100 kHz, broken where the rld
* bench breaks its loop: at an input that draws no current, so -x/y is the
* return ratio itself.

e1    n1  0   y  0  -100
r1    n1  n2  1k
c1    n2  0   159.1549n
e2    n3  0   n2  0  1
r2    n3  n4  1k
c2    n4  0   1.591549n
e3    xn  0   n4  0  1
rx    xn  x   1k
rl    x   0   1meg
vinj  y   x   dc 0 ac 1

.control
ac dec 40 10 1g
let loop_t = -v(x) / v(y)
.endc
.include ../../benches/measure/margin.ngs
.control
print loop_ugf loop_pm loop_a0_db
.endc
.end

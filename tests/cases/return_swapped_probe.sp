* Ambrel measurement case
* ----------------------------------------------------------------------------
* return_swapped_probe.sp   voltage injection inserted the wrong way round
* ----------------------------------------------------------------------------
* expect-error
* With x and y exchanged the deck reads the inverse of the return ratio,
* which rises through unity, so the measure must fail rather than give a
* margin.

e1    n1  0   x  0  -100
r1    n1  n2  1k
c1    n2  0   159.1549n
e2    n3  0   n2  0  1
r2    n3  n4  1k
c2    n4  0   1.591549n
e3    yn  0   n4  0  1
ry    yn  y   1k
rl    y   0   1meg
vinj  x   y   dc 0 ac 1

.control
ac dec 40 10 1g
let loop_t = -v(x) / v(y)
.endc
.include ../../benches/measure/margin.ngs
.control
print loop_pm
.endc
.end

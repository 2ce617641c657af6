* Ambrel measurement case
* ----------------------------------------------------------------------------
* loop_two_pole.sp          probe on a two-pole loop with output loading
* ----------------------------------------------------------------------------
* expect loop_ugf     78.60e3  0.8e3
* expect loop_pm      52.56    0.3
* expect loop_a0_db   40.00    0.05
* Return ratio 99.975 (400 x 0.5 x 0.49988 loading), poles at 1 kHz and
* 100 kHz. A probe that ignores the 1k/1k loading reads twice the gain.

.subckt loop X IN
e1    n1  0   IN  0  -400
r1    n1  n2  1k
c1    n2  0   159.1549n
e2    n3  0   n2  0  1
r2    n3  n4  1k
c2    n4  0   1.591549n
e3    n5  0   n4  0  1
ro    n5  X   1k
.ends

* copy V
xv    loopv_x  vinv  loop
vloopv loopv_y loopv_x dc 0 ac 1
rlv   loopv_y  0     1k
rd1v  loopv_y  vinv  1meg
rd2v  vinv     0     1meg

* copy I
xi    loopi_x  vini  loop
vloopi loopi_y loopi_x dc 0
iloopi 0 loopi_x dc 0 ac 1
rli   loopi_y  0     1k
rd1i  loopi_y  vini  1meg
rd2i  vini     0     1meg

.include ../../benches/measure/loop_gain.ngs
.include ../../benches/measure/margin.ngs
.control
print loop_ugf loop_pm loop_a0_db
.endc
.end

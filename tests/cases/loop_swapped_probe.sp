* Ambrel measurement case
* ----------------------------------------------------------------------------
* loop_swapped_probe.sp     probe inserted the wrong way round
* ----------------------------------------------------------------------------
* expect-error
* With x and y exchanged the formula sees the loop backwards and finds no
* unity crossing, so the measure must fail rather than give a margin.

.subckt loop X IN
e1    n1  0   IN  0  -400
r1    n1  n2  1k
c1    n2  0   159.1549n
e2    n3  0   n2  0  1
ro    n3  X   1k
.ends

xv    loopv_y  vinv  loop
vloopv loopv_x loopv_y dc 0 ac 1
rlv   loopv_x  0     1k
rd1v  loopv_x  vinv  1meg
rd2v  vinv     0     1meg

xi    loopi_y  vini  loop
vloopi loopi_x loopi_y dc 0
iloopi 0 loopi_y dc 0 ac 1
rli   loopi_x  0     1k
rd1i  loopi_x  vini  1meg
rd2i  vini     0     1meg

.include ../../benches/measure/loop_gain.ngs
.include ../../benches/measure/margin.ngs
.control
print loop_pm
.endc
.end

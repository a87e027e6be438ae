SELDRO ring start-up
.include circuits/seldro.sp
.include benches/fixture.sp
.param code=0 hold=1

* code bits and power-down
* With hold=1 the ring is clamped until 2 ns; with hold=0 it runs from
* t = 0 out of the initial state below.
vc0 code0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vc1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc4 code4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vpd pd_in 0 pwl(0 {vdd*hold} 2n {vdd*hold} 2.1n 0)

* latch candidate
* The clamps overwrite it within the first nanosecond when hold=1. With
* hold=0 the duty loop is never held either: its operating point leaves
* vdcc past the buffers' cut-off and it takes a few hundred ns to come back,
* so that run is read on the ring nodes themselves.
.ic v(xdut.xcore.xphases_r0)={vdd} v(xdut.xcore.xphases_r1)=0 v(xdut.xcore.xphases_r2)=0 v(xdut.xcore.xphases_r3)=0 v(xdut.xcore.xphases_r4)={vdd}

.save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4)
+ v(xdut.xcore.xphases_r0) v(xdut.xcore.xphases_r1) v(xdut.xcore.xphases_r2) v(xdut.xcore.xphases_r3) v(xdut.xcore.xphases_r4)
.options klu
.tran 10p 70n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* code 0 from power-down
run
wrdata start_code0.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4)

* code 31 from power-down
alterparam code=31
reset
run
wrdata start_code31.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4)

* code 16 from 1, 0, 0, 0, 1
alterparam code=16
alterparam hold=0
reset
run
wrdata start_latch.txt v(xdut.xcore.xphases_r0) v(xdut.xcore.xphases_r1) v(xdut.xcore.xphases_r2) v(xdut.xcore.xphases_r3) v(xdut.xcore.xphases_r4)
.endc
.end

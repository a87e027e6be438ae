SELDRO phase buffer split against a held vdcc
.include circuits/seldro_core.sp
.include circuits/starve_mirror.sp
.include circuits/current_dac.sp

* Set the code near 1.0 GHz with --at code=N (7, 8, 7, 9 at tt, slow,
* fast, slow_cold). The sweep holds vdcc at vhold while the bias settles,
* then steps it from vlow by vstep every tstep. The phases and vdcc go to
* buffer_vdcc.txt, from which the split of each step is taken. The edges
* below are read in the hold, so pass the zero as vhold to read them there.
.param code=7 vhold=0 vlow=0.3 vstep=0.01 tstep=4n tsweep=40n nsteps=90

* supplies and power-down, released at 2 ns
vdda vdda 0 {vdd}
vpd pd 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vpdb pd_b 0 pwl(0 0 2n 0 2.1n {vdd})

* reference current, as in the fixture
iiref iref 0 10u
riref iref 0 1meg
ciref iref 0 100f

* code bits
vb0 b0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb4 b4 0 {vdd*(floor(code/16)-2*floor(code/32))}

* vdcc staircase
bvdcc vdcc 0 v = time < {tsweep} ? {vhold} : {vlow} + {vstep}*min(floor((time-{tsweep})/{tstep}), {nsteps-1})

* bias
xdac iref b0 b1 b2 b3 b4 pd idac vdda 0 current_dac
xmir idac vbn vbp pd vdda 0 starve_mirror
cwid idac 0 5f

* ring, phase buffers, divider and dummies
xring r0 r1 r2 r3 r4 vbn vbp pd pd_b vdda 0 nsd_ring
xbuf0 r0 ph0 vdcc vdda 0 phase_buffer
xbuf1 r1 ph1 vdcc vdda 0 phase_buffer
xbuf2 r2 ph2 vdcc vdda 0 phase_buffer
xbuf3 r3 ph3 vdcc vdda 0 phase_buffer
xbuf4 r4 ph4 vdcc vdda 0 phase_buffer
xdiv ph0 div4 pd vdda 0 tspc_div4
xload1 ph1 load1 vdda 0 tspc_clock_input
xload2 ph2 load2 vdda 0 tspc_clock_input
xload3 ph3 load3 vdda 0 tspc_clock_input
xload4 ph4 load4 vdda 0 tspc_clock_input

* drawn ring wiring, 11.1 fF a node on the extracted core
cr0 r0 0 11f
cr1 r1 0 11f
cr2 r2 0 11f
cr3 r3 0 11f
cr4 r4 0 11f

* column loads
cph0 ph0 0 20f
cph1 ph1 0 20f
cph2 ph2 0 20f
cph3 ph3 0 20f
cph4 ph4 0 20f

* output resistance of two idle buffers, one held high and one low
xbufup vdda outup vdcc vdda 0 phase_buffer
xbufdn 0 outdn vdcc vdda 0 phase_buffer
vrpu outup 0 {vdd-0.01}
vrpd outdn 0 0.01

.save i(vrpu) i(vrpd) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(vdcc) v(vdda) v(xbuf0.mid)
.tran 10p {tsweep+nsteps*tstep}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep
run
wrdata buffer_vdcc.txt v(vdcc) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(xbuf0.mid)

* output edges at the hold level, 10 to 90%
let supply = v(vdda)[0]
let low = 0.1*supply
let high = 0.9*supply
let t_low = -1
let t_high = -1
meas tran t_low when v(ph0)=$&low rise=1 td=30n
meas tran t_high when v(ph0)=$&high rise=1 td=$&t_low
let rise_ps = (t_high-t_low)*1e12
meas tran t_high when v(ph0)=$&high fall=1 td=30n
meas tran t_low when v(ph0)=$&low fall=1 td=$&t_high
let fall_ps = (t_low-t_high)*1e12
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"

* output resistances 10 mV from each rail
let pullup_ohm = 0.01/abs(i(vrpu)[0])
let pulldown_ohm = 0.01/abs(i(vrpd)[0])
let resistance_split_ps = 1000*(pullup_ohm-pulldown_ohm)/(4*200e3)
echo "pullup_ohm = $&pullup_ohm"
echo "pulldown_ohm = $&pulldown_ohm"

* split from the resistance difference, at 1 GHz on 200 kohm legs
echo "resistance_split_ps = $&resistance_split_ps"
.endc
.end

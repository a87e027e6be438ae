SELDRO duty loop closed on the schematic core
.include circuits/seldro_core.sp
.include circuits/starve_mirror.sp
.include circuits/current_dac.sp

* Set the calibrated code (under 16) with --at code=N (7, 8, 7, 9 at tt,
* slow, fast, slow_cold). Power-down is released at 2 ns, bit 4 is raised
* at tup for a 16-code step up and dropped again at tdown. vdcc and the
* phases go to loop_closed.txt, from which settling and split are read.
.param code=7 tup=700n tdown=1400n tstop=2100n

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
vb4 b4 0 pwl(0 0 {tup} 0 {tup+100p} {vdd} {tdown} {vdd} {tdown+100p} 0)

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

* duty loop
xloop ph0 ph1 ph2 ph3 ph4 iref pd vdcc vdda 0 duty_loop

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

.save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(vdcc) v(vdda) i(vdda)
.tran 10p {tstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata loop_closed.txt v(vdcc) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) i(vdda)

* analog supply power, settled, before the step
let supply = v(vdda)[0]
meas tran supply_amps avg i(vdda) from=600n to=700n
let power_mw = -supply_amps*supply*1000
echo "power_mw = $&power_mw"

* output edges after settling, 10 to 90%
let low = 0.1*supply
let high = 0.9*supply
let t_low = -1
let t_high = -1
meas tran t_low when v(ph0)=$&low rise=1 td=650n
meas tran t_high when v(ph0)=$&high rise=1 td=$&t_low
let rise_ps = (t_high-t_low)*1e12
meas tran t_high when v(ph0)=$&high fall=1 td=650n
meas tran t_low when v(ph0)=$&low fall=1 td=$&t_high
let fall_ps = (t_low-t_high)*1e12
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
.endc
.end

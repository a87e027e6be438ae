SELDRO supply current by block
.include circuits/seldro_core.sp
.include circuits/starve_mirror.sp
.include circuits/current_dac.sp

* The default code is the one that the calibrate bench holds at tt on the
* extracted core. Set another with --at code=N.
.param code=6

* supplies
* Every block has its own source at the analog supply, so its current is
* read alone. The kit logic cells stay on vccd, as in the top level.
vdac dac_supply 0 {vdd}
vmir mirror_supply 0 {vdd}
vring ring_supply 0 {vdd}
vbuf0 buffer0_supply 0 {vdd}
vbuf1 buffer1_supply 0 {vdd}
vbuf2 buffer2_supply 0 {vdd}
vbuf3 buffer3_supply 0 {vdd}
vbuf4 buffer4_supply 0 {vdd}
vdiv divider_supply 0 {vdd}
vloop loop_supply 0 {vdd}
vccd vccd 0 {vdd}

* reference current
* 10 uA sunk from iref, with the source's own 1 Mohm and 100 fF.
iiref iref 0 10u
riref iref 0 1meg
ciref iref 0 100f

* code bits and power-down, released at 2 ns
vc0 code0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vc1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc4 code4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vpd pd_in 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vcode code_value 0 {code}

* logic boundary
xbc0 code0 0 0 vccd vccd b0 sky130_fd_sc_hd__buf_2
xbc1 code1 0 0 vccd vccd b1 sky130_fd_sc_hd__buf_2
xbc2 code2 0 0 vccd vccd b2 sky130_fd_sc_hd__buf_2
xbc3 code3 0 0 vccd vccd b3 sky130_fd_sc_hd__buf_2
xbc4 code4 0 0 vccd vccd b4 sky130_fd_sc_hd__buf_2
xbpd pd_in 0 0 vccd vccd pd sky130_fd_sc_hd__buf_2
xipd pd 0 0 vccd vccd pd_b sky130_fd_sc_hd__inv_2
xbdv div4 0 0 vccd vccd div4_out sky130_fd_sc_hd__buf_2

* bias
xdac iref b0 b1 b2 b3 b4 pd idac dac_supply 0 current_dac
xmir idac vbn vbp pd mirror_supply 0 starve_mirror

* ring and phase buffers
xring r0 r1 r2 r3 r4 vbn vbp pd pd_b ring_supply 0 nsd_ring
xbuf0 r0 ph0 vdcc buffer0_supply 0 phase_buffer
xbuf1 r1 ph1 vdcc buffer1_supply 0 phase_buffer
xbuf2 r2 ph2 vdcc buffer2_supply 0 phase_buffer
xbuf3 r3 ph3 vdcc buffer3_supply 0 phase_buffer
xbuf4 r4 ph4 vdcc buffer4_supply 0 phase_buffer

* duty loop
* Its summing legs draw their current through the buffers' supplies.
xloop ph0 ph1 ph2 ph3 ph4 iref pd vdcc loop_supply 0 duty_loop

* divider with its four dummy clock inputs
xdiv ph0 div4 pd divider_supply 0 tspc_div4
xload1 ph1 load1 divider_supply 0 tspc_clock_input
xload2 ph2 load2 divider_supply 0 tspc_clock_input
xload3 ph3 load3 divider_supply 0 tspc_clock_input
xload4 ph4 load4 divider_supply 0 tspc_clock_input

* column loads
cph0 ph0 0 20f
cph1 ph1 0 20f
cph2 ph2 0 20f
cph3 ph3 0 20f
cph4 ph4 0 20f

* wire estimates of the top level
cwb0 b0 0 2f
cwb1 b1 0 2f
cwb2 b2 0 2f
cwb3 b3 0 2f
cwb4 b4 0 2f
cwpd pd 0 5f
cwpb pd_b 0 5f
cwid idac 0 5f
cwdv div4 0 3f

.save v(ph0) v(ring_supply) v(code_value) i(vdac) i(vmir) i(vring) i(vbuf0) i(vbuf1) i(vbuf2) i(vbuf3) i(vbuf4) i(vdiv) i(vloop)
.tran 10p 420n 380n

.control
set num_threads=1
run

* eight whole periods of ph0 once the bias and the duty loop have settled
* (the loop within 400 ns of release, duty_loop and loop_closed benches)
let supply = v(ring_supply)[0]
let half = supply/2
meas tran t_first when v(ph0)=$&half rise=1 td=400n
meas tran t_last when v(ph0)=$&half rise=9 td=400n
let freq_ghz = 8/(t_last-t_first)/1e9

* mean current of each source over those periods
meas tran dac_amps avg i(vdac) from=$&t_first to=$&t_last
meas tran mirror_amps avg i(vmir) from=$&t_first to=$&t_last
meas tran ring_amps avg i(vring) from=$&t_first to=$&t_last
meas tran buffer0_amps avg i(vbuf0) from=$&t_first to=$&t_last
meas tran buffer1_amps avg i(vbuf1) from=$&t_first to=$&t_last
meas tran buffer2_amps avg i(vbuf2) from=$&t_first to=$&t_last
meas tran buffer3_amps avg i(vbuf3) from=$&t_first to=$&t_last
meas tran buffer4_amps avg i(vbuf4) from=$&t_first to=$&t_last
meas tran divider_amps avg i(vdiv) from=$&t_first to=$&t_last
meas tran loop_amps avg i(vloop) from=$&t_first to=$&t_last

* report in uA, sourced current positive
let dac_ua = -dac_amps*1e6
let mirror_ua = -mirror_amps*1e6
let ring_ua = -ring_amps*1e6
let buffer0_ua = -buffer0_amps*1e6
let buffer1_ua = -buffer1_amps*1e6
let buffer2_ua = -buffer2_amps*1e6
let buffer3_ua = -buffer3_amps*1e6
let buffer4_ua = -buffer4_amps*1e6
let buffers_ua = buffer0_ua+buffer1_ua+buffer2_ua+buffer3_ua+buffer4_ua
let divider_ua = -divider_amps*1e6
let loop_ua = -loop_amps*1e6
let total_ua = dac_ua+mirror_ua+ring_ua+buffers_ua+divider_ua+loop_ua
let total_mw = total_ua*supply/1000
echo "buffer currents: $&buffer0_ua $&buffer1_ua $&buffer2_ua $&buffer3_ua $&buffer4_ua uA"
let code_used = v(code_value)[0]
echo "code = $&code_used"
echo "freq_ghz = $&freq_ghz"
echo "dac_ua = $&dac_ua"
echo "mirror_ua = $&mirror_ua"
echo "ring_ua = $&ring_ua"
echo "buffers_ua = $&buffers_ua"
echo "divider_ua = $&divider_ua"
echo "loop_ua = $&loop_ua"
echo "total_ua = $&total_ua"
echo "total_mw = $&total_mw"
.endc
.end

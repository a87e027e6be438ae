SELDRO duty loop summed node testbench
.include circuits/duty_loop.sp

* correcting header size, as in circuits/seldro_core.sp
.param buffer_pc_w=8 buffer_pc_l=0.15

.param period=1n tedge=80p tstart=20n tstop=170n
.param width={period/2-tedge}

* supplies
* Each loop, each set of phase drivers and each lone amplifier has its own
* source, so every current below is read alone.
vlogic vlogic 0 1.8
vloopa vloopa 0 {vdd}
vloopb vloopb 0 {vdd}
vloopd vloopd 0 {vdd}
vdrivea vdrivea 0 {vdd}
vdriveb vdriveb 0 {vdd}
vdrivec vdrivec 0 {vdd}
vampe vampe 0 {vdd}
vampf vampf 0 {vdd}
vbias vbias 0 {vdd}

* reference line as in the DAC: ten unit diodes sinking 10 uA
isink iref 0 10u
rref iref 0 1meg
cref iref 0 100f
xref0 iref iref vbias vbias sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref1 iref iref vbias vbias sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref2 iref iref vbias vbias sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref3 iref iref vbias vbias sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref4 iref iref vbias vbias sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref5 iref iref vbias vbias sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref6 iref iref vbias vbias sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref7 iref iref vbias vbias sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref8 iref iref vbias vbias sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref9 iref iref vbias vbias sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase driver, sized as the phase buffer's output inverter
.subckt driver in out vsup
xp out in vsup vsup sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn out in 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
cload out 0 20f
.ends driver

* phase inputs
* The phases sit at 1, 0, 1, 0, 0, the ring's power-down state, until
* tstart, and then run at 1 GHz in ring order with ph4 moving first.
* A driver inverts, so a phase that starts high has an input that starts low.
vin0 in0 0 pulse(0 {vdd} {tstart+0.1*period} {tedge} {tedge} {width} {period})
vin1 in1 0 pulse({vdd} 0 {tstart+0.2*period} {tedge} {tedge} {width} {period})
vin2 in2 0 pulse(0 {vdd} {tstart+0.3*period} {tedge} {tedge} {width} {period})
vin3 in3 0 pulse({vdd} 0 {tstart+0.4*period} {tedge} {tedge} {width} {period})
vin4 in4 0 pulse({vdd} 0 {tstart} {tedge} {tedge} {width} {period})

* power-down, released at tstart for loop a, low throughout for loop b,
* high throughout for loop d
vpda pdina 0 pwl(0 1.8 {tstart} 1.8 {tstart+0.1n} 0)
xbufpda pdina 0 0 vlogic vlogic pda sky130_fd_sc_hd__buf_2
xbufpdb 0 0 0 vlogic vlogic pdb sky130_fd_sc_hd__buf_2
xbufpdd vlogic 0 0 vlogic vlogic pdd sky130_fd_sc_hd__buf_2

* loop a: released from power-down at tstart, vdcc held
xdrivea0 in0 pha0 vdrivea driver
xdrivea1 in1 pha1 vdrivea driver
xdrivea2 in2 pha2 vdrivea driver
xdrivea3 in3 pha3 vdrivea driver
xdrivea4 in4 pha4 vdrivea driver
xloopa pha0 pha1 pha2 pha3 pha4 iref pda vdcca vloopa 0 duty_loop
vvdcca vdcca 0 {vdd/2}

* loop b: never in power-down, vdcc held
* Before tstart its amplifier sees the whole power-down error.
xdriveb0 in0 phb0 vdriveb driver
xdriveb1 in1 phb1 vdriveb driver
xdriveb2 in2 phb2 vdriveb driver
xdriveb3 in3 phb3 vdriveb driver
xdriveb4 in4 phb4 vdriveb driver
xloopb phb0 phb1 phb2 phb3 phb4 iref pdb vdccb vloopb 0 duty_loop
vvdccb vdccb 0 {vdd/2}

* drivers without legs, for the legs' share of the supply current
xdrivec0 in0 phc0 vdrivec driver
xdrivec1 in1 phc1 vdrivec driver
xdrivec2 in2 phc2 vdrivec driver
xdrivec3 in3 phc3 vdrivec driver
xdrivec4 in4 phc4 vdrivec driver

* loop d: in power-down throughout, vdcc free on five header gates
xloopd vloopd 0 vloopd 0 0 iref pdd vdccd vloopd 0 duty_loop
xgate0 vloopd vdccd vloopd vloopd sky130_fd_pr__pfet_01v8 w={buffer_pc_w} l={buffer_pc_l} ad={0.29*buffer_pc_w} as={0.29*buffer_pc_w} pd={2*buffer_pc_w+0.58} ps={2*buffer_pc_w+0.58}
xgate1 vloopd vdccd vloopd vloopd sky130_fd_pr__pfet_01v8 w={buffer_pc_w} l={buffer_pc_l} ad={0.29*buffer_pc_w} as={0.29*buffer_pc_w} pd={2*buffer_pc_w+0.58} ps={2*buffer_pc_w+0.58}
xgate2 vloopd vdccd vloopd vloopd sky130_fd_pr__pfet_01v8 w={buffer_pc_w} l={buffer_pc_l} ad={0.29*buffer_pc_w} as={0.29*buffer_pc_w} pd={2*buffer_pc_w+0.58} ps={2*buffer_pc_w+0.58}
xgate3 vloopd vdccd vloopd vloopd sky130_fd_pr__pfet_01v8 w={buffer_pc_w} l={buffer_pc_l} ad={0.29*buffer_pc_w} as={0.29*buffer_pc_w} pd={2*buffer_pc_w+0.58} ps={2*buffer_pc_w+0.58}
xgate4 vloopd vdccd vloopd vloopd sky130_fd_pr__pfet_01v8 w={buffer_pc_w} l={buffer_pc_l} ad={0.29*buffer_pc_w} as={0.29*buffer_pc_w} pd={2*buffer_pc_w+0.58} ps={2*buffer_pc_w+0.58}

* lone amplifiers driven 200 mV apart, outputs held
* With inp low the whole tail flows through the inn device out of out, so e
* sinks exactly its tail, and f sources the tail through the mirror.
vlow low 0 {vdd/2-0.2}
vmid mid 0 {vdd/2}
vhigh high 0 {vdd/2+0.2}
xampe low mid oute iref 0 vampe 0 duty_amplifier
xampf high mid outf iref 0 vampf 0 duty_amplifier
voute oute 0 {vdd/2}
voutf outf 0 {vdd/2}

.save v(xloopa.sum) v(xloopa.vref) v(xloopb.sum) v(xloopb.vref)
.save v(vdccd) v(xloopd.sum) v(xloopd.vref) v(xloopd.vhold)
.save i(vloopa) i(vloopb) i(vloopd) i(vdrivea) i(vdriveb) i(vdrivec)
.save i(vvdcca) i(vvdccb) i(vampe) i(vampf) i(voute) i(voutf)
.save v(pha0) v(vloopa)

.control
set num_threads=1
set failed = 0

op
let tail_ua = -i(voute) * 1e6
let source_limit_ua = i(voutf) * 1e6
print tail_ua source_limit_ua

tran 10p 170n 0 10p

* window ends, as tstart and tstop above
let m_vdd = v(vloopa)[0]
let t_run = 20e-9
let t_end = 170e-9
let t_tail = t_end - 10e-9
let t_pd = t_run - 1e-9
let t_last = t_end - 1e-9

* held levels in power-down
let m_vdcc_hold = -1e30
let m_sumd = -1e30
let m_vrefd = -1e30
let m_suma_pd = -1e30
let m_vrefa_pd = -1e30
let m_loopd = -1e30
meas tran m_vdcc_hold find v(vdccd) at=t_pd
meas tran m_sumd find v(xloopd.sum) at=t_pd
meas tran m_vrefd find v(xloopd.vref) at=t_pd
meas tran m_suma_pd find v(xloopa.sum) at=t_pd
meas tran m_vrefa_pd find v(xloopa.vref) at=t_pd
meas tran m_loopd avg i(vloopd) from=t_tail to=t_end

* running levels, over the last ten periods
let m_sumb = -1e30
let m_vrefb = -1e30
let m_suma = -1e30
let m_vrefa = -1e30
let m_sumb_max = -1e30
let m_sumb_min = -1e30
let m_loopa = -1e30
let m_drivea = -1e30
let m_drivec = -1e30
let m_outb_pre = -1e30
meas tran m_sumb avg v(xloopb.sum) from=t_tail to=t_end
meas tran m_vrefb avg v(xloopb.vref) from=t_tail to=t_end
meas tran m_suma avg v(xloopa.sum) from=t_tail to=t_end
meas tran m_vrefa avg v(xloopa.vref) from=t_tail to=t_end
meas tran m_sumb_max max v(xloopb.sum) from=t_last to=t_end
meas tran m_sumb_min min v(xloopb.sum) from=t_last to=t_end
meas tran m_loopa avg i(vloopa) from=t_tail to=t_end
meas tran m_drivea avg i(vdrivea) from=t_tail to=t_end
meas tran m_drivec avg i(vdrivec) from=t_tail to=t_end
meas tran m_outb_pre find i(vvdccb) at=t_pd
foreach m m_vdcc_hold m_sumd m_vrefd m_suma_pd m_vrefa_pd m_loopd m_sumb m_vrefb m_suma m_vrefa m_sumb_max m_sumb_min m_loopa m_drivea m_drivec m_outb_pre
  if $m < -1e29
    echo "measure $m failed"
    set failed = 1
  end
end

* settling: the one-period running mean of sum, stepped by 1 ns, must stay
* within 1 mV (about 0.6 ps of split) of its final mean
let settle_b = 0
let settle_a = 0
let t = t_run
while t < t_tail
  let t_next = t + 1e-9
  let m_window_a = -1e30
  let m_window_b = -1e30
  meas tran m_window_a avg v(xloopa.sum) from=t to=t_next
  meas tran m_window_b avg v(xloopb.sum) from=t to=t_next
  if m_window_a < -1e29 | m_window_b < -1e29
    echo "window measure failed at $&t"
    set failed = 1
  end
  if abs(m_window_b - m_sumb) > 1e-3
    let settle_b = t + 1e-9 - t_run
  end
  if abs(m_window_a - m_suma) > 1e-3
    let settle_a = t + 1e-9 - t_run
  end
  let t = t + 1e-9
end

* figures
let vdd_v = m_vdd
let hold_vdcc_v = m_vdcc_hold
let hold_sum_mv = (m_sumd - m_vrefd) * 1e3
let hold_vref_mv = (m_vrefd - m_vdd / 2) * 1e3
let release_sum_mv = (m_suma_pd - m_vrefa_pd) * 1e3
let settle_ns = settle_b * 1e9
let settle_release_ns = settle_a * 1e9
let ripple_mv = (m_sumb_max - m_sumb_min) * 1e3
let sum_offset_mv = (m_sumb - m_vrefb) * 1e3
let vref_mv = (m_vrefb - m_vdd / 2) * 1e3
let start_out_ua = m_outb_pre * 1e6
let legs_ua = -(m_drivea - m_drivec) * 1e6
let loop_ua = -m_loopa * 1e6
let added_ua = legs_ua + loop_ua
let added_mw = added_ua * m_vdd * 1e-3
let pd_loop_ua = -m_loopd * 1e6
print vdd_v hold_vdcc_v hold_sum_mv hold_vref_mv release_sum_mv
print settle_ns settle_release_ns ripple_mv sum_offset_mv vref_mv
print start_out_ua legs_ua loop_ua added_ua added_mw pd_loop_ua

if $failed = 0
  let ok_meas = 1
  print ok_meas
else
  echo "some measures failed"
  quit 1
end
.endc
.end

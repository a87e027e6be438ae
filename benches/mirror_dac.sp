SELDRO current DAC and starving mirror testbench
.param code=16

* supplies
vdda vdda 0 {vdd}
vring vring 0 {vdd}
vlogic vlogic 0 1.8
vprobe vprobe 0 {vdd}

* reference current, with its source impedance
isink iref 0 10u
rref iref 0 1meg
cref iref 0 100f

* code bits through kit buffers
vd0 d0 0 {1.8*(floor(code/1)-2*floor(code/2))}
vd1 d1 0 {1.8*(floor(code/2)-2*floor(code/4))}
vd2 d2 0 {1.8*(floor(code/4)-2*floor(code/8))}
vd3 d3 0 {1.8*(floor(code/8)-2*floor(code/16))}
vd4 d4 0 {1.8*floor(code/16)}
xbuf0 d0 0 0 vlogic vlogic b0 sky130_fd_sc_hd__buf_2
xbuf1 d1 0 0 vlogic vlogic b1 sky130_fd_sc_hd__buf_2
xbuf2 d2 0 0 vlogic vlogic b2 sky130_fd_sc_hd__buf_2
xbuf3 d3 0 0 vlogic vlogic b3 sky130_fd_sc_hd__buf_2
xbuf4 d4 0 0 vlogic vlogic b4 sky130_fd_sc_hd__buf_2

* power-down, released at 20 ns
vpd pdin 0 pwl(0 1.8 20n 1.8 20.1n 0)
xbufpd pdin 0 0 vlogic vlogic pd sky130_fd_sc_hd__buf_2

* blocks under test, with a zero-volt ammeter between them
xdac iref b0 b1 b2 b3 b4 pd idacout vdda 0 current_dac
vammeter idacout idac 0
xmirror idac vbn vbp pd vdda 0 starve_mirror

* footer replicas at drain voltages across their swing
vfd0 fd0 0 0.2
vfd1 fd1 0 0.35
vfd2 fd2 0 0.5
vfd3 fd3 0 0.75
vfd4 fd4 0 1.0
xf0 fd0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xf1 fd1 vbn 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xf2 fd2 vbn 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xf3 fd3 vbn 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xf4 fd4 vbn 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* header replicas at source-drain voltages across their swing
vhd0 vring hd0 0.2
vhd1 vring hd1 0.35
vhd2 vring hd2 0.5
vhd3 vring hd3 0.75
vhd4 vring hd4 1.0
xh0 hd0 vbp vring vring sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xh1 hd1 vbp vring vring sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xh2 hd2 vbp vring vring sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xh3 hd3 vbp vring vring sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xh4 hd4 vbp vring vring sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58

* second DAC at code 31 into a swept output, for its compliance voltage
isinkp irefp 0 10u
rprobe irefp 0 1meg
cprobe irefp 0 100f
xprobe irefp vlogic vlogic vlogic vlogic vlogic 0 pout vprobe 0 current_dac
vout pout 0 0.5

.save v(idac) v(vbn) v(vbp) v(vdda) v(xdac.xu4_0.tap)
.save i(vammeter) i(vdda) i(vout)
.save i(vfd0) i(vfd1) i(vfd2) i(vfd3) i(vfd4) i(vhd0) i(vhd1) i(vhd2) i(vhd3) i(vhd4)

.control
set num_threads=1
set failed = 0

* compliance of the code 31 probe DAC, 1% below its current at 0.5 V
dc vout 0 1.9 0.01
let iout = -i(vout)
let m_iref = -1e30
let m_vcomp = -1e30
meas dc m_iref find iout at=0.5
let iout_rel = iout / m_iref
meas dc m_vcomp when iout_rel=0.99 cross=last
if m_vcomp < -1e29
  echo measure m_vcomp failed
  set failed = 1
end
let dac_vcomp_v = m_vcomp
print dac_vcomp_v
set vcomp = "$&m_vcomp"

* run codes 16, 0 and 31
foreach code 16 0 31
  if $code = 16
    set tag = ""
  else
    set tag = "_code$code"
    alterparam code=$code
    reset
  end
  tran 100p 160n

  * replica currents, footers at drains of 0.2 to 1.0 V and headers alike
  foreach k 0 1 2 3 4
    let ifoot$k = -i(vfd$k)
    let ihead$k = -i(vhd$k)
    let m_in$k = -1e30
    let m_ip$k = -1e30
    meas tran m_in$k avg ifoot$k from=130n to=160n
    meas tran m_ip$k avg ihead$k from=130n to=160n
  end

  * settled values over the last 30 ns
  let m_idac = -1e30
  let m_vidac = -1e30
  let m_vbp = -1e30
  let m_vsd = -1e30
  let m_idd = -1e30
  let m_idd_pd = -1e30
  let m_vdd = -1e30
  meas tran m_idac avg i(vammeter) from=130n to=160n
  meas tran m_vidac avg v(idac) from=130n to=160n
  meas tran m_vbp avg v(vbp) from=130n to=160n
  let vsd = v(vdda) - v(xdac.xu4_0.tap)
  meas tran m_vsd avg vsd from=130n to=160n
  let idd = -i(vdda)
  meas tran m_idd avg idd from=130n to=160n
  meas tran m_idd_pd avg idd from=10n to=19n
  meas tran m_vdd avg v(vdda) from=130n to=160n

  * settling within 1% after power-down release at 20 ns
  let m_tvbn = -1e30
  let m_tvbp = -1e30
  let m_tin = -1e30
  let m_tip = -1e30
  let band_vbn = abs(v(vbn) - m_vidac) - 0.01 * m_vidac
  let band_vbp = abs(v(vbp) - m_vbp) - 0.01 * m_vbp
  let band_in = abs(ifoot2 - m_in2) - 0.01 * m_in2
  let band_ip = abs(ihead2 - m_ip2) - 0.01 * m_ip2
  meas tran m_tvbn when band_vbn=0 cross=last
  meas tran m_tvbp when band_vbp=0 cross=last
  meas tran m_tin when band_in=0 cross=last
  meas tran m_tip when band_ip=0 cross=last

  foreach m m_in0 m_in1 m_in2 m_in3 m_in4 m_ip0 m_ip1 m_ip2 m_ip3 m_ip4 m_idac m_vidac m_vbp m_vsd m_idd m_idd_pd m_vdd m_tvbn m_tvbp m_tin m_tip
    if $m < -1e29
      echo measure $m failed at code $code
      set failed = 1
    end
  end

  * figures, replicas at 0.5 V
  let idac_ua$tag = m_idac * 1e6
  let in_ua$tag = m_in2 * 1e6
  let ip_ua$tag = m_ip2 * 1e6
  let ratio$tag = m_ip2 / m_in2
  let ratio_worst$tag = m_ip4 / m_in1
  let vidac$tag = m_vidac
  let headroom_v$tag = m_vsd
  let dac_margin_v$tag = $vcomp - m_vidac
  let power_mw$tag = m_idd * m_vdd * 1e3
  let settle_vbn_ns$tag = (m_tvbn - 20n) * 1e9
  let settle_vbp_ns$tag = (m_tvbp - 20n) * 1e9
  let settle_in_ns$tag = (m_tin - 20n) * 1e9
  let settle_ip_ns$tag = (m_tip - 20n) * 1e9
  print idac_ua$tag in_ua$tag ip_ua$tag ratio$tag ratio_worst$tag vidac$tag headroom_v$tag dac_margin_v$tag
  print power_mw$tag settle_vbn_ns$tag settle_vbp_ns$tag settle_in_ns$tag settle_ip_ns$tag

  * copy errors against 8 and 4 x idac at each replica voltage
  if $code = 16
    let pd_power_mw = m_idd_pd * m_vdd * 1e3
    let in_err_pct_020 = 100 * (m_in0 / (8 * m_idac) - 1)
    let in_err_pct_035 = 100 * (m_in1 / (8 * m_idac) - 1)
    let in_err_pct_050 = 100 * (m_in2 / (8 * m_idac) - 1)
    let in_err_pct_075 = 100 * (m_in3 / (8 * m_idac) - 1)
    let in_err_pct_100 = 100 * (m_in4 / (8 * m_idac) - 1)
    let ip_err_pct_020 = 100 * (m_ip0 / (4 * m_idac) - 1)
    let ip_err_pct_035 = 100 * (m_ip1 / (4 * m_idac) - 1)
    let ip_err_pct_050 = 100 * (m_ip2 / (4 * m_idac) - 1)
    let ip_err_pct_075 = 100 * (m_ip3 / (4 * m_idac) - 1)
    let ip_err_pct_100 = 100 * (m_ip4 / (4 * m_idac) - 1)
    print pd_power_mw in_err_pct_020 in_err_pct_035 in_err_pct_050 in_err_pct_075 in_err_pct_100
    print ip_err_pct_020 ip_err_pct_035 ip_err_pct_050 ip_err_pct_075 ip_err_pct_100
  end
end

if $failed = 0
  let ok_meas = 1
  print ok_meas
else
  echo some measures failed
  quit 1
end
.endc
.end

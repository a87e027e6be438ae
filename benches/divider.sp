SELDRO TSPC divide-by-four testbench
.include circuits/tspc_div4.sp
.param freq=1g
.param period={1/freq}
.param tstart=3n
.param tstop={tstart+14*4*period}

* supplies, one per driver chain so each draw can be read alone
vdda vdda 0 {vdd}
vdummy vdummy 0 {vdd}
vchain_run vchain_run 0 {vdd}
vchain_dummy vchain_dummy 0 {vdd}
vchain_bare vchain_bare 0 {vdd}
vlogic vlogic 0 1.8

* clock source with real edges and a 50 ohm source impedance
vsrc src 0 pulse(0 {vdd} 0 30p 30p {period/2-30p} {period})
rsrc src clkin 50

* three equal driver chains, each ending in the 20 fF phase load
.subckt driver in out vsup
xp1 mid in vsup vsup sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 mid in 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out mid vsup vsup sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn2 out mid 0 0 sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cload out 0 20f
.ends driver
xdrive_run clkin clk_run vchain_run driver
xdrive_dummy clkin clk_dummy vchain_dummy driver
xdrive_bare clkin clk_bare vchain_bare driver

* power-down: high until tstart, low while counting, high again after tstop
vpd pdin 0 pwl(0 1.8 {tstart} 1.8 {tstart+0.1n} 0 {tstop} 0 {tstop+0.1n} 1.8)
xbufpd pdin 0 0 vlogic vlogic pd sky130_fd_sc_hd__buf_2

* divider under test, and the dummy clock load
xdiv clk_run div4 pd vdda 0 tspc_div4
xdummy clk_dummy open vdummy 0 tspc_clock_input

* div4 load
xload div4 0 0 vlogic vlogic loadout sky130_fd_sc_hd__buf_2

.save v(clk_run) v(clk_dummy) v(div4) v(pd) v(vdda)
.save i(vdda) i(vdummy) i(vchain_run) i(vchain_dummy) i(vchain_bare)

.control
set num_threads=1
set failed = 0

* run at 1 GHz, then 2 GHz and 0.55 GHz
foreach run 1 2 3
  if $run = 1
    set tag = ""
  end
  if $run = 2
    set tag = "_2g"
    alterparam freq=2g
    reset
  end
  if $run = 3
    set tag = "_055g"
    alterparam freq=0.55g
    reset
  end
  tran 5p 110n

  * supply and clock period
  let m_vdd = -1e30
  let m_per = -1e30
  meas tran m_vdd find v(vdda) at=1n
  meas tran m_per trig v(clk_run) val=0.9 rise=2 targ v(clk_run) val=0.9 rise=3
  let half = m_vdd / 2
  let tper = m_per

  * div4 held low in power-down, both before and after the count
  let m_hi_pre = -1e30
  let m_hi_post = -1e30
  let m_tstart = -1e30
  let m_tstop = -1e30
  meas tran m_tstart when v(pd)=0.9 fall=1
  meas tran m_tstop when v(pd)=0.9 rise=1
  let t_a = m_tstop + 1e-9
  let t_b = m_tstop + 3e-9
  meas tran m_hi_pre max v(div4) from=1e-9 to=m_tstart
  meas tran m_hi_post max v(div4) from=t_a to=t_b

  * div4 period over ten output periods, after the first to settle
  let m_worst = 0
  let m_count = 0
  foreach k 2 3 4 5 6 7 8 9 10 11
    let kk = $k + 1
    set knext = "$&kk"
    let m_t0 = -1e30
    let m_t1 = -1e30
    meas tran m_t0 when v(div4)=half rise=$k td=m_tstart
    meas tran m_t1 when v(div4)=half rise=$knext td=m_tstart
    if m_t0 > -1e29
      if m_t1 > -1e29
        if m_t1 < m_tstop
          let m_count = m_count + 1
          let m_err = abs((m_t1 - m_t0) / tper - 4)
          if m_err > m_worst
            let m_worst = m_err
          end
        end
      end
    end
  end

  * power over whole output periods while counting
  let m_idiv = -1e30
  let m_irun = -1e30
  let m_idummy = -1e30
  let m_idummy_core = -1e30
  let m_ibare = -1e30
  let idiv = -i(vdda)
  let irun = -i(vchain_run)
  let idum = -i(vchain_dummy)
  let idumcore = -i(vdummy)
  let ibare = -i(vchain_bare)
  let t_c = m_tstart + 8 * tper
  let t_d = t_c + 40 * tper
  meas tran m_idiv avg idiv from=t_c to=t_d
  meas tran m_irun avg irun from=t_c to=t_d
  meas tran m_idummy avg idum from=t_c to=t_d
  meas tran m_idummy_core avg idumcore from=t_c to=t_d
  meas tran m_ibare avg ibare from=t_c to=t_d

  * clock edge skew between the running divider and the dummy, both parities
  let m_skew = 0
  foreach edge rise fall
    foreach n 10 11
      let m_run = -1e30
      let m_dummy = -1e30
      meas tran m_run when v(clk_run)=half $edge=$n
      meas tran m_dummy when v(clk_dummy)=half $edge=$n
      if m_run < -1e29
        set failed = 1
      end
      if m_dummy < -1e29
        set failed = 1
      end
      if abs(m_dummy - m_run) > m_skew
        let m_skew = abs(m_dummy - m_run)
      end
    end
  end

  * clock edge at the phase load, 10 to 90 percent
  let m_slew = -1e30
  let lo = 0.1 * m_vdd
  let hi = 0.9 * m_vdd
  meas tran m_slew trig v(clk_run) val=lo rise=10 targ v(clk_run) val=hi rise=10

  foreach m m_vdd m_per m_hi_pre m_hi_post m_tstart m_tstop m_idiv m_irun m_idummy m_idummy_core m_ibare m_slew
    if $m < -1e29
      echo measure $m failed in run $run
      set failed = 1
    end
  end

  * figures
  let div_ok$tag = 0
  if m_count = 10
    if m_worst < 0.05
      let div_ok$tag = 1
    end
  end
  let reset_ok$tag = 0
  if m_hi_pre < 0.1 * m_vdd
    if m_hi_post < 0.1 * m_vdd
      let reset_ok$tag = 1
    end
  end
  let freq_ghz$tag = 1e-9 / tper
  let period_err$tag = m_worst
  let core_power_mw$tag = m_idiv * m_vdd * 1e3
  let clk_power_mw$tag = (m_irun - m_ibare) * m_vdd * 1e3
  let power_mw$tag = (m_idiv + m_irun - m_ibare) * m_vdd * 1e3
  let dummy_power_mw$tag = (m_idummy - m_ibare + m_idummy_core) * m_vdd * 1e3
  let skew_ps$tag = m_skew * 1e12
  let clk_edge_ps$tag = m_slew * 1e12
  print freq_ghz$tag div_ok$tag period_err$tag reset_ok$tag power_mw$tag core_power_mw$tag clk_power_mw$tag dummy_power_mw$tag skew_ps$tag clk_edge_ps$tag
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

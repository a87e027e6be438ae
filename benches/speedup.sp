SELDRO speed-up of the skewed ring over a conventional ring
.include circuits/seldro_core.sp
.include circuits/starve_mirror.sp
.include circuits/current_dac.sp
.include benches/conventional_ring.sp
.param code=0 other=0

* supplies
* Each ring has its own source, so its supply current is read alone.
vdda vdda 0 {vdd}
vccd vccd 0 {vdd}
vskew skew_supply 0 {vdd}
vconv conv_supply 0 {vdd}

* buffer correction held near the duty loop's level at tt
* The buffers are only the rings' loads here, and vdcc moves the ring
* frequency by well under 1%.
vvdcc vdcc 0 0.75

* power-down, released at 2 ns
vpd pd_in 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
xbpd pd_in 0 0 vccd vccd pd sky130_fd_sc_hd__buf_2
xipd pd 0 0 vccd vccd pd_b sky130_fd_sc_hd__inv_2

* skewed ring with its own bias
iiref1 iref1 0 10u
riref1 iref1 0 1meg
ciref1 iref1 0 100f
vs0 s0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vs1 s1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vs2 s2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vs3 s3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vs4 s4 0 {vdd*(floor(code/16)-2*floor(code/32))}
xdac1 iref1 s0 s1 s2 s3 s4 pd idac1 vdda 0 current_dac
xmir1 idac1 vbn1 vbp1 pd vdda 0 starve_mirror
xskew a0 a1 a2 a3 a4 vbn1 vbp1 pd pd_b skew_supply 0 nsd_ring
xba0 a0 pa0 vdcc vdda 0 phase_buffer
xba1 a1 pa1 vdcc vdda 0 phase_buffer
xba2 a2 pa2 vdcc vdda 0 phase_buffer
xba3 a3 pa3 vdcc vdda 0 phase_buffer
xba4 a4 pa4 vdcc vdda 0 phase_buffer
cpa0 pa0 0 20f
cpa1 pa1 0 20f
cpa2 pa2 0 20f
cpa3 pa3 0 20f
cpa4 pa4 0 20f

* conventional ring, same bias circuit at its own code
iiref2 iref2 0 10u
riref2 iref2 0 1meg
ciref2 iref2 0 100f
vt0 t0 0 {vdd*(floor(other/1)-2*floor(other/2))}
vt1 t1 0 {vdd*(floor(other/2)-2*floor(other/4))}
vt2 t2 0 {vdd*(floor(other/4)-2*floor(other/8))}
vt3 t3 0 {vdd*(floor(other/8)-2*floor(other/16))}
vt4 t4 0 {vdd*(floor(other/16)-2*floor(other/32))}
xdac2 iref2 t0 t1 t2 t3 t4 pd idac2 vdda 0 current_dac
xmir2 idac2 vbn2 vbp2 pd vdda 0 starve_mirror
xconv c0 c1 c2 c3 c4 vbn2 vbp2 pd pd_b conv_supply 0 conventional_ring
xbc0 c0 pc0 vdcc vdda 0 phase_buffer
xbc1 c1 pc1 vdcc vdda 0 phase_buffer
xbc2 c2 pc2 vdcc vdda 0 phase_buffer
xbc3 c3 pc3 vdcc vdda 0 phase_buffer
xbc4 c4 pc4 vdcc vdda 0 phase_buffer
cpc0 pc0 0 20f
cpc1 pc1 0 20f
cpc2 pc2 0 20f
cpc3 pc3 0 20f
cpc4 pc4 0 20f

.save v(pa0) v(pc0) v(vdda) i(vskew) i(vconv)
.tran 10p 40n

.control
set num_threads=1

* skewed and conventional rings at code 0
* Results are kept in shell variables, which outlive each run's plot.
run
let half = v(vdda)[0]/2
meas tran ta when v(pa0)=$&half rise=1 td=25n
meas tran tb when v(pa0)=$&half rise=9 td=25n
meas tran skew_current avg i(vskew) from=$&ta to=$&tb
let skew_freq = 8/(tb-ta)
let skew_amps = -skew_current
set skew_freq = "$&skew_freq"
set skew_amps = "$&skew_amps"
meas tran tc when v(pc0)=$&half rise=1 td=25n
meas tran td when v(pc0)=$&half rise=9 td=25n
let conv0_freq = 8/(td-tc)
let ratio_equal_code = $skew_freq / conv0_freq
echo "skew ring, code 0: $skew_freq Hz at $skew_amps A"
echo "conventional ring, code 0: $&conv0_freq Hz"
echo "ratio_equal_code = $&ratio_equal_code"

* conventional ring from code 31 down, until it draws no more than the skewed ring
set other = 31
set last_freq = 0
set last_amps = 0
set conv_freq = 0
set conv_amps = 0
while $other >= 0
  alterparam other = $other
  reset
  run
  let half = v(vdda)[0]/2
  meas tran tc when v(pc0)=$&half rise=1 td=25n
  meas tran td when v(pc0)=$&half rise=9 td=25n
  meas tran conv_current avg i(vconv) from=$&tc to=$&td
  let freq = 8/(td-tc)
  let amps = -conv_current
  set last_freq = "$conv_freq"
  set last_amps = "$conv_amps"
  set conv_freq = "$&freq"
  set conv_amps = "$&amps"
  echo "conventional ring, code $other: $conv_freq Hz at $conv_amps A"
  if $conv_amps <= $skew_amps
    break
  end
  let next = $other - 4
  set other = "$&next"
end

* equal current inside both rings' ranges
* When the conventional ring at code 31 still draws less than the skewed
* ring at code 0, there is no such point, and the ratio printed is the
* upper bound f_skew(0) / f_conv(31): the conventional ring would need
* more current, and so run faster, to draw as much.
if $other = 31
  let ratio = $skew_freq / $conv_freq
  let bound = 1
  echo "no equal-current point inside the code range; ratio is an upper bound"
else
  let slope = ($last_freq - $conv_freq)/($last_amps - $conv_amps)
  let equal_freq = $conv_freq + slope*($skew_amps - $conv_amps)
  let ratio = $skew_freq / equal_freq
  let bound = 0
  echo "conventional ring at equal current: $&equal_freq Hz"
end
echo "ratio = $&ratio"
echo "ratio_is_bound = $&bound"
.endc
.end

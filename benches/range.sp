SELDRO frequency at the ends of the code range
.include circuits/seldro.sp
.include circuits/starve_mirror.sp
.include circuits/current_dac.sp
.include benches/fixture.sp
.param code=0

* code bits and power-down
vc0 code0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vc1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc4 code4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vpd pd_in 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)

.save v(ph0) v(div4_out) v(vdda)
.options klu
.tran 10p 48n

.control
set num_threads=1

* code 0
* A ring that stops gives no edges, so the search measures may fail. It
* then prints no frequency, since 0 GHz would pass the code 0 row.
run
let half = v(vdda)[0]/2
let t_first = -1
let t_last = -1
meas tran t_first when v(ph0)=$&half rise=1 td=30n
meas tran t_last when v(ph0)=$&half rise=9 td=30n
let f_code0_ghz = 0
if t_first > 0
  if t_last > t_first
    let f_code0_ghz = 8/(t_last-t_first)/1e9
  end
end
if f_code0_ghz > 0
  echo "f_code0_ghz = $&f_code0_ghz"
else
  echo "ring stopped at code 0, so no frequency is printed and the row fails"
end

* code 31
alterparam code=31
reset
run
let half = v(vdda)[0]/2
let t_first = -1
let t_last = -1
meas tran t_first when v(ph0)=$&half rise=1 td=30n
meas tran t_last when v(ph0)=$&half rise=9 td=30n
let f_code31_ghz = 0
if t_first > 0
  if t_last > t_first
    let f_code31_ghz = 8/(t_last-t_first)/1e9
  end
end
if f_code31_ghz > 0
  echo "f_code31_ghz = $&f_code31_ghz"
else
  echo "ring stopped at code 31, so no frequency is printed and the row fails"
end

* divider at the ring's top frequency
* Four div4 periods against the sixteen ph0 periods that start with them,
* so a frequency still settling moves both alike. A divider that drops or
* adds a count moves the ratio by a quarter or more.
let t_div_first = -1
let t_div_last = -1
let t_ph_first = -1
let t_ph_last = -1
meas tran t_div_first when v(div4_out)=$&half rise=1 td=30n
meas tran t_div_last when v(div4_out)=$&half rise=5 td=30n
if t_div_first > 0
  meas tran t_ph_first when v(ph0)=$&half rise=1 td=$&t_div_first
  meas tran t_ph_last when v(ph0)=$&half rise=17 td=$&t_div_first
end
if t_div_last > t_div_first
  if t_ph_last > t_ph_first
    let div4_ratio = 4*(t_div_last-t_div_first)/(t_ph_last-t_ph_first)
    echo "div4_ratio = $&div4_ratio"
  end
end
if t_div_first < 0
  echo "div4 did not rise at code 31, so no ratio is printed and the row fails"
end
.endc
.end

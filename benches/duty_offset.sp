SELDRO duty loop offset
* Written by benches/make_duty_offset.py, which types out the instances;
* edit the script. Run with --samples 2 or more, or every instance is nominal.

.include circuits/duty_loop.sp

.param vout=0.752

* supplies
* References and amplifiers have their own sources, so each current is
* read alone.
vdda vdda 0 {vdd}
vamp vamp 0 {vdd}
vbias vbias 0 {vdd}
vmid mid 0 {vdd/2}

* temperature sense for the corner
rsense vdda 0 1meg

* reference line as in the DAC: ten unit diodes sinking 10 uA
isink iref 0 10u
rref iref 0 1meg
cref iref 0 100f
xiref0 iref iref vbias vbias sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xiref1 iref iref vbias vbias sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xiref2 iref iref vbias vbias sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xiref3 iref iref vbias vbias sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xiref4 iref iref vbias vbias sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xiref5 iref iref vbias vbias sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xiref6 iref iref vbias vbias sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xiref7 iref iref vbias vbias sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xiref8 iref iref vbias vbias sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xiref9 iref iref vbias vbias sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* references
* Each instance draws its own mismatch, as m copies would share one.
xref0 vref0 vdda 0 duty_reference
xref1 vref1 vdda 0 duty_reference
xref2 vref2 vdda 0 duty_reference
xref3 vref3 vdda 0 duty_reference
xref4 vref4 vdda 0 duty_reference
xref5 vref5 vdda 0 duty_reference
xref6 vref6 vdda 0 duty_reference
xref7 vref7 vdda 0 duty_reference
xref8 vref8 vdda 0 duty_reference
xref9 vref9 vdda 0 duty_reference
xref10 vref10 vdda 0 duty_reference
xref11 vref11 vdda 0 duty_reference
xref12 vref12 vdda 0 duty_reference
xref13 vref13 vdda 0 duty_reference
xref14 vref14 vdda 0 duty_reference
xref15 vref15 vdda 0 duty_reference
xref16 vref16 vdda 0 duty_reference
xref17 vref17 vdda 0 duty_reference
xref18 vref18 vdda 0 duty_reference
xref19 vref19 vdda 0 duty_reference
xref20 vref20 vdda 0 duty_reference
xref21 vref21 vdda 0 duty_reference
xref22 vref22 vdda 0 duty_reference
xref23 vref23 vdda 0 duty_reference
xref24 vref24 vdda 0 duty_reference
xref25 vref25 vdda 0 duty_reference
xref26 vref26 vdda 0 duty_reference
xref27 vref27 vdda 0 duty_reference
xref28 vref28 vdda 0 duty_reference
xref29 vref29 vdda 0 duty_reference
xref30 vref30 vdda 0 duty_reference
xref31 vref31 vdda 0 duty_reference
xref32 vref32 vdda 0 duty_reference
xref33 vref33 vdda 0 duty_reference
xref34 vref34 vdda 0 duty_reference
xref35 vref35 vdda 0 duty_reference
xref36 vref36 vdda 0 duty_reference
xref37 vref37 vdda 0 duty_reference
xref38 vref38 vdda 0 duty_reference
xref39 vref39 vdda 0 duty_reference
xref40 vref40 vdda 0 duty_reference
xref41 vref41 vdda 0 duty_reference
xref42 vref42 vdda 0 duty_reference
xref43 vref43 vdda 0 duty_reference
xref44 vref44 vdda 0 duty_reference
xref45 vref45 vdda 0 duty_reference
xref46 vref46 vdda 0 duty_reference
xref47 vref47 vdda 0 duty_reference
xref48 vref48 vdda 0 duty_reference
xref49 vref49 vdda 0 duty_reference
xref50 vref50 vdda 0 duty_reference
xref51 vref51 vdda 0 duty_reference
xref52 vref52 vdda 0 duty_reference
xref53 vref53 vdda 0 duty_reference
xref54 vref54 vdda 0 duty_reference
xref55 vref55 vdda 0 duty_reference
xref56 vref56 vdda 0 duty_reference
xref57 vref57 vdda 0 duty_reference
xref58 vref58 vdda 0 duty_reference
xref59 vref59 vdda 0 duty_reference
xref60 vref60 vdda 0 duty_reference
xref61 vref61 vdda 0 duty_reference
xref62 vref62 vdda 0 duty_reference
xref63 vref63 vdda 0 duty_reference

* amplifiers in unity feedback through a level shift
* inp sits at half the supply and the shift puts out at vout, so each
* out less vout is that amplifier's offset as the loop sees it at vout.
xamp0 mid inn0 out0 iref 0 vamp 0 duty_amplifier
vshift0 out0 inn0 {vout-vdd/2}
xamp1 mid inn1 out1 iref 0 vamp 0 duty_amplifier
vshift1 out1 inn1 {vout-vdd/2}
xamp2 mid inn2 out2 iref 0 vamp 0 duty_amplifier
vshift2 out2 inn2 {vout-vdd/2}
xamp3 mid inn3 out3 iref 0 vamp 0 duty_amplifier
vshift3 out3 inn3 {vout-vdd/2}
xamp4 mid inn4 out4 iref 0 vamp 0 duty_amplifier
vshift4 out4 inn4 {vout-vdd/2}
xamp5 mid inn5 out5 iref 0 vamp 0 duty_amplifier
vshift5 out5 inn5 {vout-vdd/2}
xamp6 mid inn6 out6 iref 0 vamp 0 duty_amplifier
vshift6 out6 inn6 {vout-vdd/2}
xamp7 mid inn7 out7 iref 0 vamp 0 duty_amplifier
vshift7 out7 inn7 {vout-vdd/2}
xamp8 mid inn8 out8 iref 0 vamp 0 duty_amplifier
vshift8 out8 inn8 {vout-vdd/2}
xamp9 mid inn9 out9 iref 0 vamp 0 duty_amplifier
vshift9 out9 inn9 {vout-vdd/2}
xamp10 mid inn10 out10 iref 0 vamp 0 duty_amplifier
vshift10 out10 inn10 {vout-vdd/2}
xamp11 mid inn11 out11 iref 0 vamp 0 duty_amplifier
vshift11 out11 inn11 {vout-vdd/2}
xamp12 mid inn12 out12 iref 0 vamp 0 duty_amplifier
vshift12 out12 inn12 {vout-vdd/2}
xamp13 mid inn13 out13 iref 0 vamp 0 duty_amplifier
vshift13 out13 inn13 {vout-vdd/2}
xamp14 mid inn14 out14 iref 0 vamp 0 duty_amplifier
vshift14 out14 inn14 {vout-vdd/2}
xamp15 mid inn15 out15 iref 0 vamp 0 duty_amplifier
vshift15 out15 inn15 {vout-vdd/2}
xamp16 mid inn16 out16 iref 0 vamp 0 duty_amplifier
vshift16 out16 inn16 {vout-vdd/2}
xamp17 mid inn17 out17 iref 0 vamp 0 duty_amplifier
vshift17 out17 inn17 {vout-vdd/2}
xamp18 mid inn18 out18 iref 0 vamp 0 duty_amplifier
vshift18 out18 inn18 {vout-vdd/2}
xamp19 mid inn19 out19 iref 0 vamp 0 duty_amplifier
vshift19 out19 inn19 {vout-vdd/2}
xamp20 mid inn20 out20 iref 0 vamp 0 duty_amplifier
vshift20 out20 inn20 {vout-vdd/2}
xamp21 mid inn21 out21 iref 0 vamp 0 duty_amplifier
vshift21 out21 inn21 {vout-vdd/2}
xamp22 mid inn22 out22 iref 0 vamp 0 duty_amplifier
vshift22 out22 inn22 {vout-vdd/2}
xamp23 mid inn23 out23 iref 0 vamp 0 duty_amplifier
vshift23 out23 inn23 {vout-vdd/2}
xamp24 mid inn24 out24 iref 0 vamp 0 duty_amplifier
vshift24 out24 inn24 {vout-vdd/2}
xamp25 mid inn25 out25 iref 0 vamp 0 duty_amplifier
vshift25 out25 inn25 {vout-vdd/2}
xamp26 mid inn26 out26 iref 0 vamp 0 duty_amplifier
vshift26 out26 inn26 {vout-vdd/2}
xamp27 mid inn27 out27 iref 0 vamp 0 duty_amplifier
vshift27 out27 inn27 {vout-vdd/2}
xamp28 mid inn28 out28 iref 0 vamp 0 duty_amplifier
vshift28 out28 inn28 {vout-vdd/2}
xamp29 mid inn29 out29 iref 0 vamp 0 duty_amplifier
vshift29 out29 inn29 {vout-vdd/2}
xamp30 mid inn30 out30 iref 0 vamp 0 duty_amplifier
vshift30 out30 inn30 {vout-vdd/2}
xamp31 mid inn31 out31 iref 0 vamp 0 duty_amplifier
vshift31 out31 inn31 {vout-vdd/2}
xamp32 mid inn32 out32 iref 0 vamp 0 duty_amplifier
vshift32 out32 inn32 {vout-vdd/2}
xamp33 mid inn33 out33 iref 0 vamp 0 duty_amplifier
vshift33 out33 inn33 {vout-vdd/2}
xamp34 mid inn34 out34 iref 0 vamp 0 duty_amplifier
vshift34 out34 inn34 {vout-vdd/2}
xamp35 mid inn35 out35 iref 0 vamp 0 duty_amplifier
vshift35 out35 inn35 {vout-vdd/2}
xamp36 mid inn36 out36 iref 0 vamp 0 duty_amplifier
vshift36 out36 inn36 {vout-vdd/2}
xamp37 mid inn37 out37 iref 0 vamp 0 duty_amplifier
vshift37 out37 inn37 {vout-vdd/2}
xamp38 mid inn38 out38 iref 0 vamp 0 duty_amplifier
vshift38 out38 inn38 {vout-vdd/2}
xamp39 mid inn39 out39 iref 0 vamp 0 duty_amplifier
vshift39 out39 inn39 {vout-vdd/2}
xamp40 mid inn40 out40 iref 0 vamp 0 duty_amplifier
vshift40 out40 inn40 {vout-vdd/2}
xamp41 mid inn41 out41 iref 0 vamp 0 duty_amplifier
vshift41 out41 inn41 {vout-vdd/2}
xamp42 mid inn42 out42 iref 0 vamp 0 duty_amplifier
vshift42 out42 inn42 {vout-vdd/2}
xamp43 mid inn43 out43 iref 0 vamp 0 duty_amplifier
vshift43 out43 inn43 {vout-vdd/2}
xamp44 mid inn44 out44 iref 0 vamp 0 duty_amplifier
vshift44 out44 inn44 {vout-vdd/2}
xamp45 mid inn45 out45 iref 0 vamp 0 duty_amplifier
vshift45 out45 inn45 {vout-vdd/2}
xamp46 mid inn46 out46 iref 0 vamp 0 duty_amplifier
vshift46 out46 inn46 {vout-vdd/2}
xamp47 mid inn47 out47 iref 0 vamp 0 duty_amplifier
vshift47 out47 inn47 {vout-vdd/2}
xamp48 mid inn48 out48 iref 0 vamp 0 duty_amplifier
vshift48 out48 inn48 {vout-vdd/2}
xamp49 mid inn49 out49 iref 0 vamp 0 duty_amplifier
vshift49 out49 inn49 {vout-vdd/2}
xamp50 mid inn50 out50 iref 0 vamp 0 duty_amplifier
vshift50 out50 inn50 {vout-vdd/2}
xamp51 mid inn51 out51 iref 0 vamp 0 duty_amplifier
vshift51 out51 inn51 {vout-vdd/2}
xamp52 mid inn52 out52 iref 0 vamp 0 duty_amplifier
vshift52 out52 inn52 {vout-vdd/2}
xamp53 mid inn53 out53 iref 0 vamp 0 duty_amplifier
vshift53 out53 inn53 {vout-vdd/2}
xamp54 mid inn54 out54 iref 0 vamp 0 duty_amplifier
vshift54 out54 inn54 {vout-vdd/2}
xamp55 mid inn55 out55 iref 0 vamp 0 duty_amplifier
vshift55 out55 inn55 {vout-vdd/2}
xamp56 mid inn56 out56 iref 0 vamp 0 duty_amplifier
vshift56 out56 inn56 {vout-vdd/2}
xamp57 mid inn57 out57 iref 0 vamp 0 duty_amplifier
vshift57 out57 inn57 {vout-vdd/2}
xamp58 mid inn58 out58 iref 0 vamp 0 duty_amplifier
vshift58 out58 inn58 {vout-vdd/2}
xamp59 mid inn59 out59 iref 0 vamp 0 duty_amplifier
vshift59 out59 inn59 {vout-vdd/2}
xamp60 mid inn60 out60 iref 0 vamp 0 duty_amplifier
vshift60 out60 inn60 {vout-vdd/2}
xamp61 mid inn61 out61 iref 0 vamp 0 duty_amplifier
vshift61 out61 inn61 {vout-vdd/2}
xamp62 mid inn62 out62 iref 0 vamp 0 duty_amplifier
vshift62 out62 inn62 {vout-vdd/2}
xamp63 mid inn63 out63 iref 0 vamp 0 duty_amplifier
vshift63 out63 inn63 {vout-vdd/2}

.control
set num_threads=1

* statistics of a vector
define sample_mean(values) mean(values)
define sample_sigma(values) sqrt(mean((values - mean(values))^2) * length(values) / (length(values) - 1))

* references
op
let half = v(vdda) / 2
let reference = 0 * vector(64)
let k = 0
while k < 64
  set index = "$&k"
  let reference[k] = v(vref{$index}) - half
  let k = k + 1
end
let ref_mean_mv = sample_mean(reference) * 1e3
let ref_sigma_mv = sample_sigma(reference) * 1e3
let ref_current_ua = -i(vdda) / 64 * 1e6
print ref_mean_mv ref_sigma_mv ref_current_ua
echo "references done"

* the corner's own zero, told apart by supply and temperature
let corner_vdd = v(vdda)
let corner_temp = @rsense[temp]
let own_mv = 752
if corner_vdd > 1.9
  let own_mv = 877
end
if corner_vdd < 1.7
  let own_mv = 627
  if corner_temp < 0
    let own_mv = 407
  end
end
set own_level = "$&own_mv"

* amplifiers at each output level, paired with the references
* Each op makes a plot of its own, so the references are read from the
* first one and the corner's own figures are carried in a variable.
foreach level_mv 752 627 877 407
  let level = $level_mv / 1000
  set level_value = "$&level"
  alterparam vout = $level_value
  reset
  op
  let level = $level_mv / 1000
  let offset = 0 * vector(64)
  let k = 0
  while k < 64
    set index = "$&k"
    let offset[k] = v(out{$index}) - level
    let k = k + 1
  end
  let total = offset + op1.reference
  let amp_mean_mv_{$level_mv} = sample_mean(offset) * 1e3
  let amp_sigma_mv_{$level_mv} = sample_sigma(offset) * 1e3
  let total_sigma_mv_{$level_mv} = sample_sigma(total) * 1e3
  let total_rms_mv_{$level_mv} = sqrt(mean(total^2)) * 1e3
  let total_rms_ps_{$level_mv} = total_rms_mv_{$level_mv} / v(vdda)
  print amp_mean_mv_{$level_mv} amp_sigma_mv_{$level_mv} total_sigma_mv_{$level_mv} total_rms_mv_{$level_mv} total_rms_ps_{$level_mv}
  if $level_mv = $own_level
    let own_amp_mean_mv = amp_mean_mv_{$level_mv}
    let own_amp_sigma_mv = amp_sigma_mv_{$level_mv}
    let own_total_sigma_mv = total_sigma_mv_{$level_mv}
    let own_total_rms_mv = total_rms_mv_{$level_mv}
    set own_values = "$&own_amp_mean_mv $&own_amp_sigma_mv $&own_total_sigma_mv $&own_total_rms_mv"
  end
  echo "amplifiers done at vout = $level_mv mV"
end

let amp_current_ua = -i(vamp) / 64 * 1e6
compose own values $own_values
let amp_mean_mv = own[0]
let amp_sigma_mv = own[1]
let total_sigma_mv = own[2]
let total_rms_mv = own[3]

* split at 1 GHz, 1 ps for each mV times the supply in V
let total_sigma_ps = total_sigma_mv / v(vdda)
let total_rms_ps = total_rms_mv / v(vdda)
print amp_mean_mv amp_sigma_mv total_sigma_mv total_rms_mv total_sigma_ps total_rms_ps
print amp_current_ua
.endc
.end

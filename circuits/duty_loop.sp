* SELDRO duty loop

* Half-supply reference
* Each device sits in its own n-well with its body on its source, so both
* see the same bias and vref is half the supply by symmetry.
.subckt duty_reference vref vdda vssa
xtop vref vref vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 80 um2 for 0.6 mV; lvt, whose Vt matches worst in the kit, for current at 1.62 V and -40 C
xbottom vssa vssa vref vref sky130_fd_pr__pfet_01v8_lvt w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ equal to xtop; W/L 0.8 draws 3.5 uA at tt and 0.5 uA at slow_cold
.ends duty_reference

* Transconductance amplifier
* A five-transistor amplifier on a 1 uA tail, so out rises when inp is above
* inn and never sources or sinks more than the tail.
* Power-down shorts the inputs and leaves the tail running, so the output
* carries only the offset current. Cutting the tail instead let the tail node
* rise 0.3 V, and its return at release pulled vref 30 mV down through the
* pair at slow_cold, where the reference recovers slowest.
.subckt duty_amplifier inp inn out iref pd vdda vssa

* power-down complement
xpdp pd_b pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static load only
xpdn pd_b pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* tail bias
xcopy bias iref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one DAC unit, 1 uA
xbias bias bias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W/L 1 for a low saturation voltage under the pair
xtail tail bias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to xbias

* input short in power-down
xshortn inp pd inn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xshortp inp pd_b inn vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* input pair
* Regular NMOS matches three times better than lvt PMOS for the same area.
xinp left inp tail vssa sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 64 um2 for 0.6 mV; L of 4 cuts the offset's change with the output level by a third against L of 2
xinn out inn tail vssa sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ equal to xinp

* mirror load
xleft left left vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gate area for a mirror pole near 55 ns, which carries half the loop's signal; long for offset
xright out left vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to xleft
.ends duty_amplifier

.subckt duty_loop ph0 ph1 ph2 ph3 ph4 iref pd vdcc vdda vssa

* power-down complement
xpdp pd_b pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static load only
xpdn pd_b pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* summing legs
* Four 54 um pieces of 0.35 um high-resistance poly make about 220 kohm a
* leg. Every leg is drawn alike, since a leg's error is a phase's weight.
xleg0a ph0 leg0a vssa sky130_fd_pr__res_high_po_0p35 l=54
xleg0b leg0a leg0b vssa sky130_fd_pr__res_high_po_0p35 l=54
xleg0c leg0b leg0c vssa sky130_fd_pr__res_high_po_0p35 l=54
xleg0d leg0c sum vssa sky130_fd_pr__res_high_po_0p35 l=54
xleg1a ph1 leg1a vssa sky130_fd_pr__res_high_po_0p35 l=54
xleg1b leg1a leg1b vssa sky130_fd_pr__res_high_po_0p35 l=54
xleg1c leg1b leg1c vssa sky130_fd_pr__res_high_po_0p35 l=54
xleg1d leg1c sum vssa sky130_fd_pr__res_high_po_0p35 l=54
xleg2a ph2 leg2a vssa sky130_fd_pr__res_high_po_0p35 l=54
xleg2b leg2a leg2b vssa sky130_fd_pr__res_high_po_0p35 l=54
xleg2c leg2b leg2c vssa sky130_fd_pr__res_high_po_0p35 l=54
xleg2d leg2c sum vssa sky130_fd_pr__res_high_po_0p35 l=54
xleg3a ph3 leg3a vssa sky130_fd_pr__res_high_po_0p35 l=54
xleg3b leg3a leg3b vssa sky130_fd_pr__res_high_po_0p35 l=54
xleg3c leg3b leg3c vssa sky130_fd_pr__res_high_po_0p35 l=54
xleg3d leg3c sum vssa sky130_fd_pr__res_high_po_0p35 l=54
xleg4a ph4 leg4a vssa sky130_fd_pr__res_high_po_0p35 l=54
xleg4b leg4a leg4b vssa sky130_fd_pr__res_high_po_0p35 l=54
xleg4c leg4b leg4c vssa sky130_fd_pr__res_high_po_0p35 l=54
xleg4d leg4c sum vssa sky130_fd_pr__res_high_po_0p35 l=54

* reference and amplifier
* sum below vref means a duty under one half, so vdcc must rise.
xref vref vdda vssa duty_reference
xamp vref sum vdcc iref pd vdda vssa duty_amplifier

* loop capacitor
* The five correcting headers' gates add about 80 fF. With 1 uA at most
* from the amplifier, 30 ns of ring start-up winds vdcc up by under 80 mV.
xcap vdcc vssa sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ about 400 fF

* summed node hold
* The ring's power-down state 1, 0, 1, 0, 0 pulls sum to two fifths of the
* supply. A sixth leg tied to vdda in power-down brings it back to one half,
* and the amplifier's input short evens out the rest, so the soft reference
* is barely dragged.
xlega sumpull sumhold vssa sky130_fd_pr__res_high_po_0p35 l=54
xlegb sumhold sumholdb vssa sky130_fd_pr__res_high_po_0p35 l=54
xlegc sumholdb sumholdc vssa sky130_fd_pr__res_high_po_0p35 l=54
xlegd sumholdc sum vssa sky130_fd_pr__res_high_po_0p35 l=54
xlegon sumpull pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ its on-resistance adds little to the 220 kohm leg

* vdcc hold
* A diode of the correcting header's device type at 1 uA sets the held
* level. Its threshold follows the header's over the corners, and its size
* puts the level a few tens of mV below the corners' zeros (0.42 V to
* 0.89 V), so start-up winds vdcc towards the zero and not past the cut-off.
* It runs in power-down only.
xholdsrc holdin iref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit, 1 uA
xholden holdbias pd_b holdin vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, on in power-down
xholddiode holdbias holdbias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, so the 1 uA copy holds over the corners
xholdoff holdbias pd_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, turns the sink off
xholdsink vhold holdbias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to xholddiode
xreplica vhold vhold vdda vdda sky130_fd_pr__pfet_01v8 w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ width sets the level below the zero
xvholdn vdcc pd vhold vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, the replica drives 380 fF in tens of ns
xvholdp vdcc pd_b vhold vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

.ends duty_loop

* SELDRO starving bias mirror

.subckt starve_mirror idac vbn vbp pd vdda vssa

* power-down complement
xpdp pd_b pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static load only
xpdn pd_b pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* input, low-voltage cascode
xin nin vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2.14 l=0.5 ad=0.621 as=0.621 pd=4.86 ps=4.86 $ footer length; the 18 um footers copy it at 9.2 I_dac, width set for f(0) under 0.8 GHz on the extracted core
xinc idac vcn nin vssa sky130_fd_pr__nfet_01v8_lvt w=5.3 l=0.5 ad=1.537 as=1.537 pd=11.18 ps=11.18 $ lvt and wide, low Vgs keeps vcn under VDD

* metal 1 from the input diode to the footer gate line, about 18 ohm
rline idac vbn sky130_fd_pr__res_generic_m1 w=0.14 l=20

* copy to the header diode
xcopy ncopy vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2.14 l=0.5 ad=0.621 as=0.621 pd=4.86 ps=4.86 $ equal to xin, so I_dac itself slews the header gates within 20 ns
xcopyc vbp vcn ncopy vssa sky130_fd_pr__nfet_01v8_lvt w=5.3 l=0.5 ad=1.537 as=1.537 pd=11.18 ps=11.18 $ equal to xinc, same Vgs so xcopy matches xin
xhead vbp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3.82 l=0.5 ad=1.108 as=1.108 pd=8.22 ps=8.22 $ header length; the 25 um headers copy its I_dac at 5.3 I_dac

* cascode bias
xbias pbias vbn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ W/L 1/32 of xin, about 1.3 uA
xbiasp pbias pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ lvt diode, low drop at 1.62 V
xbiasq vcn pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 1:1 copy of xbiasp
xcasd vcn vcn casdfoot vssa sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak diode, vcn about 0.5 V above xinc's Vgs
xcasdsw casdfoot pd_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, a few mV at 2 uA

* power-down clamps
* vcn is held at vdda, not ground, in power-down. The cascodes are then on at
* release, so the DAC current flows into xin at once and vbn does not overshoot.
xclampn vbn pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, discharges the footer gates in ns
xclampp vbp pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, charges the header gates in ns
xclampc vcn pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, holds vcn high
xclampb pbias pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* wire estimates
cw_vbn vbn vssa 20f
cw_vbp vbp vssa 20f
cw_vcn vcn vssa 5f
cw_pbias pbias vssa 2f
cw_pd_b pd_b vssa 2f

.ends starve_mirror

* Phase buffer

* The ring node's level of equal rising and falling intervals is about
* 0.8 V and moves up with temperature. A regular PMOS against an lvt NMOS
* gives the first inverter's trip the same positive temperature
* coefficient, and vdcc moves the trip onto that level at every corner.
* Sizes are named in seldro_core.sp, which the layout script reads too.
.subckt phase_buffer in out vdcc vdda vssa

* duty correction
* Raising vdcc starves the first pull-up, which slows mid's rise and lowers
* the trip, so the phase's high time grows. The header sits on the supply
* side, so the ring node sees no extra gate. Past the cut-off (150 to 230 mV
* above the zero) mid no longer rises and the phase stops high.
xpc  pcs vdcc vdda vdda sky130_fd_pr__pfet_01v8 w={buffer_pc_w} l={buffer_pc_l} ad={0.29*buffer_pc_w} as={0.29*buffer_pc_w} pd={2*buffer_pc_w+0.58} ps={2*buffer_pc_w+0.58} $ 8 um: 0.39 to 0.55 ps/mV at the zero; 12 um gave more gain but 10.4 ps of rise against fall at slow_cold

* first inverter
* Trip set high, so the split is about -50 ps at vdcc = 0 and every corner
* has its zero on the steep part of the header's curve. The 4.4 um of gate
* on the ring node is kept for matching.
xp1  mid in pcs vdda sky130_fd_pr__pfet_01v8 w={buffer_p1_w} l=0.15 ad={0.29*buffer_p1_w} as={0.29*buffer_p1_w} pd={2*buffer_p1_w+0.58} ps={2*buffer_p1_w+0.58} $ regular Vt: trip tempco near the ring's
xn1  mid in vssa vssa sky130_fd_pr__nfet_01v8_lvt w={buffer_n1_w} l=0.15 ad={0.29*buffer_n1_w} as={0.29*buffer_n1_w} pd={2*buffer_n1_w+0.58} ps={2*buffer_n1_w+0.58} $ 0.6 um against 3.8 um: -48 to -53 ps at vdcc = 0

* output inverter
* The slow, header-limited rise of mid makes the output fall slower than it
* rises except at slow_cold, where the PMOS is weakest. The ratio centres
* rise against fall (-8.6 to +8.3 ps at the zero) and keeps the pull-up and
* pull-down resistances within 300 ohm, 0.4 ps of split on 200 kohm legs.
xp2  out mid vdda vdda sky130_fd_pr__pfet_01v8 w={buffer_p2_w} l=0.15 ad={0.29*buffer_p2_w} as={0.29*buffer_p2_w} pd={2*buffer_p2_w+0.58} ps={2*buffer_p2_w+0.58} $ 6.25 um drives 20 fF and the divider input
xn2  out mid vssa vssa sky130_fd_pr__nfet_01v8 w={buffer_n2_w} l=0.15 ad={0.29*buffer_n2_w} as={0.29*buffer_n2_w} pd={2*buffer_n2_w+0.58} ps={2*buffer_n2_w+0.58} $ 2.1 um: pull-down 250 to 550 ohm, 120 to 290 ohm under the pull-up
.ends phase_buffer

* Phase buffer

* The ring node is read by the first inverter, whose trip sits near the
* level where the ring's rising and falling intervals are equal (about
* 0.8 V, moving up with temperature and a little with supply). A regular
* PMOS against an lvt NMOS gives that trip with a positive temperature
* coefficient, as the ring's own level has. Widths are named in
* seldro_core.sp, which the layout script reads too.
.subckt phase_buffer in out vdda vssa
xp1  mid in vdda vdda sky130_fd_pr__pfet_01v8 w={buffer_p1_w} l=0.15 ad={0.29*buffer_p1_w} as={0.29*buffer_p1_w} pd={2*buffer_p1_w+0.58} ps={2*buffer_p1_w+0.58} $ regular Vt: trip tempco near the ring's
xn1  mid in vssa vssa sky130_fd_pr__nfet_01v8_lvt w={buffer_n1_w} l=0.15 ad={0.29*buffer_n1_w} as={0.29*buffer_n1_w} pd={2*buffer_n1_w+0.58} ps={2*buffer_n1_w+0.58} $ width against xp1 sets the trip
xp2  out mid vdda vdda sky130_fd_pr__pfet_01v8 w={buffer_p2_w} l=0.15 ad={0.29*buffer_p2_w} as={0.29*buffer_p2_w} pd={2*buffer_p2_w+0.58} ps={2*buffer_p2_w+0.58} $ drives the 20 fF column load
xn2  out mid vssa vssa sky130_fd_pr__nfet_01v8 w={buffer_n2_w} l=0.15 ad={0.29*buffer_n2_w} as={0.29*buffer_n2_w} pd={2*buffer_n2_w+0.58} ps={2*buffer_n2_w+0.58} $ with xp2
.ends phase_buffer

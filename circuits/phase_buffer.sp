* Phase buffer

* The ring node is read by the first inverter, whose trip sits near the
* level where the ring's rising and falling intervals are equal (about
* 0.8 V, moving up with temperature and a little with supply). A regular
* PMOS against an lvt NMOS of about the same width gives that trip with a
* positive temperature coefficient, as the ring's own level has. The second
* inverter drives the column load with rise and fall close to equal, so its
* own skew between the two kinds of edge stays small at every corner.
.subckt phase_buffer in out vdda vssa
xp1  mid in vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regular Vt: trip tempco near the ring's, 0.15 um2 of gate on the ring node
xn1  mid in vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.07 l=0.15 ad=0.31 as=0.31 pd=2.72 ps=2.72 $ width sets the trip, chosen to balance slow against slow_cold
xp2  out mid vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 20 fF column load rises in about as long as it falls
xn2  out mid vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ with xp2; small enough that the first inverter drives it fast

* wire estimates
cwm  mid vssa 0.5f
cwo  out vssa 2f
.ends phase_buffer

* Phase buffer

* The first inverter trips low (0.70 V at tt), near the level where the
* next ring stage's NMOS switch turns on, so rising and falling ring edges
* are read close to the level that times the ring itself. The first
* inverter's output rises slowly, so the second inverter's trip sets the
* balance of the buffered intervals.
.subckt phase_buffer in out vdda vssa
xp1  mid in vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ narrow for a low trip, lvt so mid still rises at ss and -40 C
xn1  mid in vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ lvt, strong at 0.6 V input, 0.5 um2 to keep the ring node light
xp2  out mid vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ with xn2, trip set to balance the buffered intervals at tt
xn2  out mid vssa vssa sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ small, so the 20 fF load sees a slow edge and little power

* wire estimates
cwm  mid vssa 0.5f
cwo  out vssa 2f
.ends phase_buffer
